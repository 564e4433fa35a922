package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
set lef_folder [file join $root build lef]
set block [file join $root slices block.tcl]
source [file join $root tests report_runs.tcl]

# SCRATCH FOLDER
close [file tempfile scratch axtune_slice_report]
file delete $scratch
file mkdir $scratch

# The routes of the build are copied, so that a test can spoil its copy.
proc built_run {run title} {
    global root
    foreach file {bus_block.routed.def openroad.log route.time} {
        set path [file join $root build slice $title $file]
        if {![file isfile $path]} {
            error "build/slice/$title/$file does not exist, route the block with make slice first"
        }
        file copy $path $run
    }
}

# The lines of a report that match a pattern, with the numbers of the
# route and of the sizes left out.
proc matching {lines pattern} {
    return [lsearch -all -inline -regexp $lines $pattern]
}

test place-report-built "the routes of the build give a report of the block and of each slice" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    lassign [run_report $folder $block] status output lines
    set routes {}
    foreach line $lines {
        if {[regexp {^(placed|listed) route: } $line -> title]} {
            lappend routes $title
        }
    }
    regexp {^bus4_16: 16 bits, ([0-9.]+) um wide} [lindex $lines 1] -> width
    list $status $output [regexp {^bus_block: 2 slices, [0-9.]+ um wide and 65.28 um high$} [lindex $lines 0]] \
        [regexp {^bus4_16: 16 bits, [0-9.]+ um wide and 65.28 um high, from 0.00 um$} [lindex $lines 1]] \
        [regexp "^bus2_16: 16 bits, \[0-9.\]+ um wide and 65.28 um high, from $width um\$" [lindex $lines 2]] \
        $routes [lmap line [matching $lines { order: }] {lrange $line 0 1}]
} -result {0 {} 1 1 1 {placed listed} {{placed bus4_16} {placed bus2_16} {listed bus4_16} {listed bus2_16}}}

# A trunk with a second pin in every bit has a met3 branch in every bit.
test place-report-built-trunks "each slice's trunks and their branches" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    lassign [run_report $folder $block] status output lines
    lmap line [matching $lines {^placed \S+ trunk }] {
        regexp {^placed (\S+) trunk (\S+): .* a met3 branch in ([0-9]+) of ([0-9]+) bits$} $line -> slice port branched bits
        list $slice $port $branched $bits
    }
} -result {{bus4_16 S0 16 16} {bus4_16 S1 0 16} {bus4_16 OE_N 16 16} {bus2_16 S 16 16} {bus2_16 EN_N 16 16} {bus2_16 EN 0 16}}

test place-report-built-tables "the report ends on the orders of each slice and the figures of each route" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    lassign [run_report $folder $block] status output lines
    set orders [lsearch -exact $lines "slice    order   cells                                    tracks"]
    set routes [lsearch -exact $lines "route    wire um  vias"]
    list [lmap line [lrange $lines $orders+1 $orders+4] {lrange $line 0 1}] [expr {$routes - $orders}] \
        [lmap line [lrange $lines $routes+1 end] {lindex $line 0}]
} -result {{{bus4_16 placed} {bus4_16 listed} {bus2_16 placed} {bus2_16 listed}} 6 {placed listed}}

# The placed run is whole, so the failure comes after its figures are made.
test place-report-listed-no-time "a listed run without its route time writes no report" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    file delete [file join $folder listed route.time]
    run_report $folder $block
} -result {1 {axtune: slice report: no route time RUN/listed/route.time} {no report}}

file delete -force $scratch
cleanupTests
