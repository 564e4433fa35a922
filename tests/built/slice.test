package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
set lef_folder [file join $root build lef]
source [file join $root tests report_runs.tcl]

# SCRATCH FOLDER
close [file tempfile scratch axtune_slice_report]
file delete $scratch
file mkdir $scratch

# The routes of the build are copied, so that a test can spoil its copy.
proc built_run {run title} {
    global root
    foreach file {bus4_16.routed.def openroad.log route.time} {
        set path [file join $root build slice $title $file]
        if {![file isfile $path]} {
            error "build/slice/$title/$file does not exist, route the slice with make slice first"
        }
        file copy $path $run
    }
}

test place-report-built "the routes of the build give a report" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    lassign [run_report $folder] status output lines
    set routes {}
    foreach line $lines {
        if {[regexp {^(placed|listed) route: } $line -> title]} {
            lappend routes $title
        }
    }
    list $status $output [regexp {^bus4_16: 16 bits, [0-9.]+ um wide and 65.28 um high$} [lindex $lines 0]] \
        $routes [lindex $lines end-2]
} -result {0 {} 1 {placed listed} {order   cells                                    tracks  wire um  vias}}

# The placed run is whole, so the failure comes after its figures are made.
test place-report-listed-no-time "a listed run without its route time writes no report" -body {
    set folder [report_folder]
    built_run [file join $folder placed] placed
    built_run [file join $folder listed] listed
    file delete [file join $folder listed route.time]
    run_report $folder
} -result {1 {axtune: slice report: no route time RUN/listed/route.time} {no report}}

file delete -force $scratch
cleanupTests
