package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise measure} {
    source [file join $root axtune $step.tcl]
}
set cell axtune_mux2_1
set neighbour sky130_fd_sc_hd__mux2_1
set measured [file join $root build measure corners $cell.csv]
if {![file exists $measured]} {
    error "no build/measure/corners/$cell.csv; run make corners first"
}
set rows [axtune::measure::read_csv $measured]

source [file join $here .. operating_point.tcl]

# WORST-VECTOR LEAKAGE AT EACH EXTRA CORNER
# The deck takes each corner's process, supply and temperature as written
# here, not from the corner parser that make corners uses.
set hand_corners {
    ff_n40C_1v95 {name ff_n40C_1v95 process ff vdd 1.95 temperature -40}
    tt_125C_1v80 {name tt_125C_1v80 process tt vdd 1.8 temperature 125}
}
dict for {corner_name corner} $hand_corners {
    test corners-leakage-$corner_name "the mux2_1 leakage at $corner_name agrees with an .op run summed by hand" -body {
        if {![dict exists $rows $corner_name]} {
            error "build/measure/corners/$cell.csv has no row at $corner_name"
        }
        set row [dict get $rows $corner_name]
        set currents [supply_currents $corner $cell [levels [dict get $row worst_vector]] \
            $neighbour [levels [dict get $row hd_worst_vector]]]
        set own [by_hand $currents a]
        set hd [by_hand $currents h]
        puts [format "note: %s at %s: by hand %.4g A against %.4g A, %s %.4g A against %.4g A" $cell $corner_name \
            $own [dict get $row leakage_a] $neighbour $hd [dict get $row hd_leakage_a]]
        set problems {}
        if {![close_to $own [dict get $row leakage_a] 0.02]} {
            lappend problems "$cell: by hand $own A, measured [dict get $row leakage_a] A"
        }
        if {![close_to $hd [dict get $row hd_leakage_a] 0.02]} {
            lappend problems "$neighbour: by hand $hd A, measured [dict get $row hd_leakage_a] A"
        }
        set problems
    } -result {}
}

cleanupTests
