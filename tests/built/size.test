package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise measure size evaluate} {
    source [file join $root axtune $step.tcl]
}
set map_path [file join $root build size devices.csv]

# DEVICE MAP
# A hand-written deck simulates one finger of each type at ss with the
# diffusions of a contacted end, through the kit's whole combined library
# rather than the bench's section of it. The map must agree within 2 %,
# which catches a swapped corner, a wrong drain bias, a missing junction or
# a factor of 2.

proc read_map {} {
    global map_path
    if {![file exists $map_path]} {
        error "no device map $map_path; make check builds it"
    }
    return [axtune::size::read_map $map_path]
}

test built-size-device-map-ss "the map's ss entries agree with a hand-written deck" -body {
    global env
    set devices [read_map]
    set channel [open [file join $here .. cases size device_ss.sp]]
    set deck [string map [list @PDK_ROOT@ $env(PDK_ROOT)] [read $channel]]
    close $channel
    set session [axtune::characterise::open_session [file join $root build size hand_deck] $deck]
    set status [catch {
        set lines [axtune::characterise::command $session op]
        lappend lines {*}[axtune::characterise::command $session "print i(v_pfet) i(v_nfet)"]
        set pfet [expr {abs([axtune::characterise::result $lines i(v_pfet)])}]
        set nfet [expr {abs([axtune::characterise::result $lines i(v_nfet)])}]
    } message]
    axtune::characterise::close_session $session
    if {$status} {
        error $message
    }
    set misses {}
    foreach {key deck_current} [list {pfet 0.25 1.0 ss_100C_1v60} $pfet {nfet 0.15 0.42 ss_100C_1v60} $nfet] {
        set current [dict get $devices {*}$key]
        if {abs($current / $deck_current - 1) > 0.02} {
            lappend misses "$key [format %.4g $current] A against [format %.4g $deck_current] A"
        }
    }
    set misses
} -result {}

# The ss current of a finger with its junctions is well over the gate-off
# current of the architecture's table, which has no diffusion, and the tt
# current is near it: a map without diffusions fails the first.
test built-size-device-map-junction "the map's ss current holds the drain junction" -body {
    set devices [read_map]
    list [expr {[dict get $devices pfet 0.25 1.0 ss_100C_1v60] > 10 * 0.037e-12}] \
        [expr {abs([dict get $devices pfet 0.15 1.0 tt_025C_1v80] / 1.52e-12 - 1) < 0.1}]
} -result {1 1}

# ONE PROCESS PER CORNER
# The sizing loop's evaluation measures each corner in one ngspice process.
# On the committed layout of each cell, timed at every side state, it must
# give make measure's figures within 0.5 %.

proc measure_rows {cell} {
    global root
    set path [file join $root build measure $cell.csv]
    if {![file exists $path]} {
        error "no measure file build/measure/$cell.csv; run make measure first"
    }
    return [list [axtune::measure::read_csv $path] \
        [axtune::measure::read_arcs [file join $root build measure ${cell}_arcs.csv]]]
}

proc agreement {cell} {
    global root
    lassign [measure_rows $cell] rows arcs
    set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
    set netlist [file join $root build extracted $cell.spice]
    set misses {}
    set compared 0
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set measured [axtune::evaluate::corner $cell $plan $netlist $corner \
            [file join $root build size agreement $cell $corner] ""]
        set own [dict get $measured figures]
        set row [dict get $rows $corner]
        set pairs [list leakage leakage_a delay delay_s energy energy_j]
        if {[dict get $row disable_s] ne ""} {
            lappend pairs disable disable_s
        }
        set figures {}
        foreach {figure column} $pairs {
            lappend figures $figure [dict get $own $figure] [dict get $row $column]
        }
        foreach entry $arcs {
            lassign $entry arc_corner label delay
            if {$arc_corner ne $corner} {
                continue
            }
            set found [lsearch -exact -index 0 -inline [dict get $own arcs] $label]
            if {$found eq ""} {
                lappend misses "$corner: no arc '$label'"
                continue
            }
            lappend figures $label [lindex $found 1] $delay
        }
        foreach {figure value reference} $figures {
            incr compared
            if {abs($value / $reference - 1) > 0.005} {
                lappend misses "$corner $figure [format %.6g $value] against [format %.6g $reference]"
            }
        }
    }
    return [list $compared $misses]
}

foreach cell {axtune_einvn_1 axtune_mux2_1 axtune_ebufn_2 axtune_mux4_1 axtune_einvp_1 axtune_mux2i_1 axtune_mux2_2 axtune_ebufn_1 axtune_ebufn_4} {
    test built-size-one-process-$cell "one process per corner gives make measure's figures of $cell" -body {
        lassign [agreement $cell] compared misses
        list [expr {$compared > 0}] $misses
    } -result {1 {}}
}

# HELD OUTPUT
# At one sized point of ebufn_2 the single process once held the output
# through the closed hold switch and read the worst vector's tt leakage
# 0.22 pA low, within ngspice's default abstol, while make measure's source
# and the deck read the same current. The point is drawn and extracted
# again, and each vector's held leakage must agree with make measure's job
# within 0.5 %.
test built-size-held-output "the single process holds a three-state output as make measure does" -body {
    set folder [file join $root build size held]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $here .. cases evaluate ebufn_2_held.point]]
    set point [string trim [read $channel]]
    close $channel
    set channel [open [file join $folder request.tcl] w]
    puts $channel [dict create point $point sides "" from ""]
    close $channel
    exec tclsh [file join $root axtune axtune.tcl] size-eval axtune_ebufn_2 [file join $folder request.tcl] \
        [file join $folder point]
    set result [dict get [axtune::characterise::read_result [file join $folder point result.tcl]] result]
    set netlist [file join $folder point extracted axtune_ebufn_2.spice]
    set misses {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        axtune::measure::run_job axtune_ebufn_2 axtune $corner [file join $root cells axtune_ebufn_2 cell.tcl] \
            $netlist [file join $folder job $corner] leakage [file join $folder $corner.tcl]
        set job [dict get [axtune::characterise::read_result [file join $folder $corner.tcl]] result]
        set measured [lindex [axtune::characterise::worst_leakage $job] 1]
        set single [dict get $result figures $corner leakage]
        if {abs($single / $measured - 1) > 0.005} {
            lappend misses "$corner [format %.4g $single] A against [format %.4g $measured] A"
        }
    }
    set misses
} -result {}

cleanupTests
