package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template characterise measure} {
    source [file join $root axtune $step.tcl]
}

# The options that signoff gives every deck, from the [spice] table of the
# configuration, so that these runs solve as the specification decks do.
proc signoff_options {} {
    global root
    set path [file join $root signoff axtune.toml]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[([^\]]+)\]\s*$} $line -> table]} {
            continue
        }
        if {$table eq "spice" && [regexp {^\s*options\s*=\s*"([^"]*)"\s*$} $line -> options]} {
            lappend found $options
        }
    }
    if {[llength $found] != 1} {
        error "$path gives [llength $found] options lines in its \[spice\] table"
    }
    return [lindex $found 0]
}

# Runs a deck at tt, 25 C, 1.8 V in a folder of its own with the kit's
# ngspice init, as signoff runs a bench, and returns ngspice's output. The
# netlists are the extracted ones of make.
proc run_deck {name options cells body} {
    global env root
    set lines [list "* $name at tt" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".options $options" ".temp 25" ".param vdd=1.8"]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist; run make first"
        }
        lappend lines ".include \"$netlist\""
    }
    lappend lines $body
    close [file tempfile folder axtune_deck]
    file delete $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"} output]
    file delete -force $folder
    if {$status} {
        error "ngspice failed on $name: [string range $output end-400 end]"
    }
    return $output
}

# KIT CELL HELD THROUGH THE SWITCH
# The deck of einvp_1 holds Z through a switch of 1 ohm. At ngspice's
# default abstol of 1 pA its operating point read the kit cell at A = 1,
# TE = 0 as about 0.80 pA, where make measure, which holds Z by a source,
# reads 1.53 pA. At the tolerance of signoff's options the two agree.

# The larger of the two held levels of Z, each the larger of the current
# drawn from VPWR and VPB and that returned through VGND and VNB. ngspice
# takes a node named gnd as ground, so the cell's rails are power and
# ground.
proc kit_einvp_held {options} {
    set body {
v_pwr power 0 1.8
v_gnd ground 0 0
v_a a 0 1.8
v_te te 0 0
x_kit a te ground ground power power z sky130_fd_sc_hd__einvp_1
c_load z 0 10f
v_hold hold 0 0
v_release release 0 1
s_hold z hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
foreach level 0 1.8
  alter v_hold dc = $level
  op
  print i(v_pwr) i(v_gnd)
end
.endc
.end
}
    set output [run_deck kit_einvp_1_held $options sky130_fd_sc_hd__einvp_1 $body]
    set currents {}
    foreach line [split $output \n] {
        if {[regexp {^\s*i\(v_(pwr|gnd)\)\s*=\s*(\S+)} $line -> supply value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed i(v_$supply) = '$value'"
            }
            lappend currents $supply $value
        }
    }
    if {[llength $currents] != 8} {
        error "ngspice printed [expr {[llength $currents] / 2}] supply currents, not 4"
    }
    set worst 0
    foreach {- pwr - gnd} $currents {
        set worst [expr {max($worst, -$pwr, $gnd)}]
    }
    return $worst
}

test built-deck-kit-einvp-held "the kit's einvp_1 held through the switch at signoff's options agrees with make measure" -body {
    set row [dict get [axtune::measure::read_csv [file join $root build measure axtune_einvp_1.csv]] tt_025C_1v80]
    if {[dict get $row hd_worst_vector] ne "A=1 TE=0"} {
        error "make measure's worst vector of the kit cell at tt is [dict get $row hd_worst_vector], not A=1 TE=0"
    }
    set measured [dict get $row hd_leakage_a]
    set options [signoff_options]
    set held [kit_einvp_held $options]
    set default [kit_einvp_held "gmin=[axtune::template::get gmin]"]
    puts "note: kit einvp_1 at tt, A = 1, TE = 0, Z held through the switch:\
        [format %.4g [expr {$held * 1e12}]] pA with signoff's options ($options),\
        [format %.4g [expr {$default * 1e12}]] pA at ngspice's default abstol,\
        [format %.4g [expr {$measured * 1e12}]] pA in make measure"
    expr {abs($held / $measured - 1) <= 0.01 ? "agrees" : "[format %.4g $held] A against [format %.4g $measured] A"}
} -result agrees

# ARC COUNT
# A meas that fails makes no vector, and a let that reads it fails without
# stopping ngspice, so a deck could print a delay from the arcs that it
# did time. Run by hand, as here, nothing else would stop it.

proc deck_body {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    # The title line goes, since the run's own title comes first.
    return [join [lrange $lines 1 end] \n]
}

proc deck_report {output} {
    set figures [dict create]
    set timed ""
    foreach line [split $output \n] {
        if {[regexp {^\s*(?:\w+\.)?(leak_ratio|delay_ratio)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
        regexp {^arcs timed: (.*)$} $line -> timed
    }
    return [list [lsort [dict keys $figures]] $timed]
}

test built-deck-arcs-all-timed "the einvp_1 deck times its four arcs and prints its ratios" -body {
    set output [run_deck sleep_einvp_1 [signoff_options] {axtune_einvp_1 sky130_fd_sc_hd__einvp_1} \
        [deck_body [file join $root benches sleep_einvp_1.sp]]]
    deck_report $output
} -result {{delay_ratio leak_ratio} {4 of 4 in axtune_einvp_1, 4 of 4 in sky130_fd_sc_hd__einvp_1}}

test built-deck-arc-unmeasured "with the enable arc's target out of reach the deck prints no ratio" -body {
    close [file tempfile copy axtune_deck_copy]
    file delete $copy
    file mkdir [file join $copy benches]
    file copy [file join $root benches sleep_einvp_1.sp] [file join $copy benches]
    set status [catch {exec patch -s -p1 -d $copy -i [file join $root tests faults deck_arc_unmeasured.patch] 2>@1} message]
    set body [deck_body [file join $copy benches sleep_einvp_1.sp]]
    file delete -force $copy
    if {$status} {
        error "the fault patch does not apply: $message"
    }
    set output [run_deck sleep_einvp_1 [signoff_options] {axtune_einvp_1 sky130_fd_sc_hd__einvp_1} $body]
    deck_report $output
} -result {{} {2 of 4 in axtune_einvp_1, 4 of 4 in sky130_fd_sc_hd__einvp_1}}

cleanupTests
