package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise measure size} {
    source [file join $root axtune $step.tcl]
}
set map_path [file join $root build size devices.csv]

# DEVICE MAP
# The architecture's table of single-finger off currents was simulated apart
# from the device map, one device a deck. Each entry here is that table's, in
# amperes, and the map must agree within 3 %, which catches a swapped corner,
# a wrong drain bias or a factor of 2.
set table {
    {nfet tt_025C_1v80 0.15 0.420 42e-15}
    {nfet tt_025C_1v80 0.17 0.420 18e-15}
    {nfet tt_025C_1v80 0.25 0.420 226e-15}
    {nfet ss_100C_1v60 0.15 0.420 107e-15}
    {nfet ss_100C_1v60 0.15 0.650 2828e-15}
    {pfet tt_025C_1v80 0.15 0.420 2.26e-12}
    {pfet tt_025C_1v80 0.15 1.000 1.52e-12}
    {pfet tt_025C_1v80 0.25 1.000 0.033e-12}
    {pfet ss_100C_1v60 0.36 0.420 0.82e-12}
    {pfet ss_100C_1v60 0.60 0.420 0.16e-12}
}

test built-size-device-map "the device map agrees with the architecture's table" -body {
    if {![file exists $map_path]} {
        error "no device map $map_path; make check builds it"
    }
    set devices [axtune::size::read_map $map_path]
    set misses {}
    foreach entry $table {
        lassign $entry type corner l w expected
        set key [list $type [expr {double($l)}] [expr {double($w)}] $corner]
        if {![dict exists $devices {*}$key]} {
            lappend misses "$key missing"
            continue
        }
        set current [dict get $devices {*}$key]
        if {abs($current / $expected - 1) > 0.03} {
            lappend misses "$key [format %.4g $current] A against [format %.4g $expected] A"
        }
    }
    set misses
} -result {}

cleanupTests
