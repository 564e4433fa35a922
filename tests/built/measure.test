package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise measure} {
    source [file join $root axtune $step.tcl]
}
set cell axtune_mux2_1
set neighbour sky130_fd_sc_hd__mux2_1
set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
set function [axtune::function::parse [dict get $plan function]]
set inputs [axtune::characterise::plan_inputs $plan]

source [file join $here .. operating_point.tcl]

set row [dict get [axtune::measure::read_csv [file join $root build measure $cell.csv]] tt_025C_1v80]

# LEAKAGE AT THE WORST VECTORS
# An .op run at tt, 25 C, whose four supply currents of each cell are summed
# here by hand.

test built-measure-leak-ratio "the mux2_1 leak ratio agrees with an .op run summed by hand" -body {
    set currents [supply_currents {name tt_025C_1v80 process tt vdd 1.8 temperature 25} \
        $cell [levels [dict get $row worst_vector]] $neighbour [levels [dict get $row hd_worst_vector]]]
    set own [by_hand $currents a]
    set hd [by_hand $currents h]
    set problems {}
    if {![close_to [expr {$own / $hd}] [dict get $row leak_ratio] 0.02]} {
        lappend problems "ratio: by hand [expr {$own / $hd}], measured [dict get $row leak_ratio]"
    }
    if {![close_to $own [dict get $row leakage_a] 0.02]} {
        lappend problems "$cell: by hand $own A, measured [dict get $row leakage_a] A"
    }
    if {![close_to $hd [dict get $row hd_leakage_a] 0.02]} {
        lappend problems "$neighbour: by hand $hd A, measured [dict get $row hd_leakage_a] A"
    }
    set problems
} -result {}

# DELAY AGAINST THE LIBERTY
# The slowest arc of each cell is looked up in its Liberty at the
# measurement's 0.1 ns ramp and 0.01 pF load. The kit's tables come from
# another extraction than build/extracted, so the band is 15 %, which still
# catches a factor of 2 or a swapped edge.

proc liberty_cell {path name} {
    if {![file exists $path]} {
        error "no Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "[file tail $path] has no cell $name"
    }
    set end [string first "\n    cell (" $text [expr {$start + 10}]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start $end]
}

# The text of each timing group, up to its matching brace.
proc timing_groups {block} {
    set groups {}
    foreach {start} [regexp -all -indices -inline {timing \(\) \{} $block] {
        set open [lindex $start 1]
        set depth 0
        foreach brace [regexp -all -indices -inline -start $open {[{}]} $block] {
            set at [lindex $brace 0]
            incr depth [expr {[string index $block $at] eq "\{" ? 1 : -1}]
            if {$depth == 0} {
                lappend groups [string range $block $open $at]
                break
            }
        }
    }
    return $groups
}

proc attribute {group name} {
    if {![regexp "$name : \"(\[^\"\]*)\";" $group -> value]} {
        return ""
    }
    return $value
}

# A table as index_1, index_2 and its rows of values.
proc liberty_table {group table} {
    if {![regexp "$table \\(\[^)\]*\\) \\{(\[^\}\]*)\\}" $group -> body]} {
        error "a timing group has no $table table"
    }
    set numbers {}
    foreach name {index_1 index_2} {
        regexp "$name\\(\"(\[^\"\]*)\"\\)" $body -> list
        lappend numbers [lmap value [split $list ,] {string trim $value}]
    }
    regexp {values\((.*)\);} $body -> values
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
        lmap value [split [string trim $row {"}] ,] {string trim $value}
    }]
    return [list {*}$numbers $rows]
}

# The two index points around a value and its share of the way between them.
proc bracket {index value} {
    set last [expr {[llength $index] - 2}]
    for {set low 0} {$low < $last && [lindex $index [expr {$low + 1}]] < $value} {incr low} {}
    set left [lindex $index $low]
    set right [lindex $index [expr {$low + 1}]]
    return [list $low [expr {($value - $left) / ($right - $left)}]]
}

proc bilinear {table transition load} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $transition] row share_1
    lassign [bracket $index_2 $load] column share_2
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            lappend corners [lindex $rows $r $c]
        }
    }
    lassign $corners low_low low_high high_low high_high
    set low [expr {$low_low + ($low_high - $low_low) * $share_2}]
    set high [expr {$high_low + ($high_high - $high_low) * $share_2}]
    return [expr {$low + ($high - $low) * $share_1}]
}

# The table delay in ns of an arc named as in the measure file, such as
# 'S fall at A0=1 A1=0'. Its side gives the sense, and the kit's groups have
# no when, so pin and sense find the group.
proc arc_delay {path name arc} {
    global function
    if {![regexp {^(\S+) (rise|fall)(?: at (.*))?$} $arc -> pin table side]} {
        error "'$arc' is not PIN TABLE at SIDE"
    }
    set side [levels $side]
    set low [axtune::function::output $function [dict replace $side $pin 0]]
    set high [axtune::function::output $function [dict replace $side $pin 1]]
    if {"z" in [list $low $high] || $low eq $high} {
        error "'$arc' is not a combinational arc"
    }
    set sense [expr {$high ? "positive_unate" : "negative_unate"}]
    set found {}
    foreach group [timing_groups [liberty_cell $path $name]] {
        if {[attribute $group related_pin] eq $pin && [attribute $group timing_sense] eq $sense
                && [attribute $group timing_type] in {combinational ""}} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "[file tail $path] has [llength $found] $sense groups of $pin in $name"
    }
    return [bilinear [liberty_table [lindex $found 0] cell_$table] 0.1 0.01]
}

test built-measure-delay-ratio "the mux2_1 delay ratio agrees with the Liberty tables of both cells" -body {
    set own [arc_delay [file join $root lib axtune__tt_025C_1v80.lib] $cell [dict get $row slowest_arc]]
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set hd [arc_delay $kit $neighbour [dict get $row hd_slowest_arc]]
    set problems {}
    if {![close_to [expr {$own / $hd}] [dict get $row delay_ratio] 0.15]} {
        lappend problems "ratio: tables [expr {$own / $hd}], measured [dict get $row delay_ratio]"
    }
    if {![close_to [expr {$own * 1e-9}] [dict get $row delay_s] 0.15]} {
        lappend problems "$cell: table $own ns, measured [dict get $row delay_s] s"
    }
    if {![close_to [expr {$hd * 1e-9}] [dict get $row hd_delay_s] 0.15]} {
        lappend problems "$neighbour: table $hd ns, measured [dict get $row hd_delay_s] s"
    }
    set problems
} -result {}

cleanupTests
