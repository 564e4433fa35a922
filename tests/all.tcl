package require Tcl 8.6

# CHILD
# The runner starts itself with --child for each test file, so that per-test
# output is on whatever the test file does with its own arguments.
if {[lindex $argv 0] eq "--child"} {
    package require tcltest
    tcltest::configure -verbose {pass skip error}
    set test_file [lindex $argv 1]
    set argv {}
    set argc 0
    set argv0 $test_file
    source $test_file
    exit 0
}

proc read_known_misses {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the known misses: $channel"
    }
    set text [read $channel]
    close $channel
    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "[file tail $path] line $number: '$line' gives a test name without a reason"
        }
        if {[dict exists $misses $name]} {
            error "[file tail $path] line $number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

proc run_file {runner path} {
    set command [list [info nameofexecutable] $runner --child $path << {} 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit status [lindex $code 2]"
        } else {
            set status $message
        }
    }
    return [list $status $output]
}

# Returns a dict of passed, failed, skipped, details (failed name -> lines),
# summary (total passed skipped failed, summed over summary lines) and
# summaries (how many summary lines).
proc parse_output {output} {
    set result [dict create passed {} failed {} skipped {} details {} \
        summary {0 0 0 0} summaries 0]
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict lappend result failed $name
            if {$current eq $name} {
                dict set result details $name $block
            }
            set current ""
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set current $name
            set block [list $line]
        } elseif {$current ne ""} {
            lappend block $line
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend result passed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            dict lappend result skipped $name
        } elseif {[regexp {^[^\t]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total passed skipped failed]} {
            set summed {}
            foreach old [dict get $result summary] new [list $total $passed $skipped $failed] {
                lappend summed [expr {$old + $new}]
            }
            dict set result summary $summed
            dict incr result summaries
        }
    }
    return $result
}

proc print_tail {output count} {
    set lines [split [string trimright $output \n] \n]
    foreach line [lrange $lines end-[expr {$count - 1}] end] {
        puts "    $line"
    }
}

proc main {arguments} {
    set runner [file normalize [info script]]
    set folder [file dirname $runner]
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh tests/all.tcl ?GLOB?"
        return 1
    }
    set pattern *.test
    if {[llength $arguments] == 1} {
        set pattern [lindex $arguments 0]
    }

    if {[catch {read_known_misses [file join $folder known_misses.txt]} misses]} {
        puts stderr "all.tcl: $misses"
        return 1
    }

    set files {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder -- $pattern]] {
        if {[string match *.test $path]} {
            lappend files $path
        }
    }
    if {[llength $files] == 0} {
        puts "no test file matches '$pattern'"
        puts "0 passed, 0 failed"
        return 1
    }

    set passed 0
    set failed 0
    set known 0
    set seen {}
    foreach path $files {
        set file [file tail $path]
        lassign [run_file $runner $path] status output
        set result [parse_output $output]
        set file_passed 0
        set file_failed 0

        # NOTES
        # A test prints its figures for the log on lines that begin 'note: '.
        foreach line [split $output \n] {
            if {[string match "note: *" $line]} {
                puts "$file: $line"
            }
        }

        # TEST RESULTS
        foreach name [dict get $result passed] {
            lappend seen $name
            if {[dict exists $misses $name]} {
                puts "known miss now passes: $name, prune the list"
                incr file_failed
            } else {
                incr file_passed
            }
        }
        # A skipped test proves nothing, so it counts as a failure.
        foreach name [dict get $result skipped] {
            lappend seen $name
            if {[dict exists $misses $name]} {
                puts "known miss: $name ([dict get $misses $name])"
                incr known
            } else {
                puts "SKIPPED $file: $name"
                incr file_failed
            }
        }
        foreach name [dict get $result failed] {
            lappend seen $name
            if {[dict exists $misses $name]} {
                puts "known miss: $name ([dict get $misses $name])"
                incr known
            } else {
                puts "FAILED $file: $name"
                if {[dict exists $result details $name]} {
                    foreach line [lrange [dict get $result details $name] 1 end] {
                        puts "    $line"
                    }
                }
                incr file_failed
            }
        }

        # FILE PROBLEMS
        # A file that cannot run, or whose results cannot be told, fails.
        set collected [list \
            [expr {[llength [dict get $result passed]] + [llength [dict get $result skipped]]
                + [llength [dict get $result failed]]}] \
            [llength [dict get $result passed]] \
            [llength [dict get $result skipped]] \
            [llength [dict get $result failed]]]
        set problem ""
        if {$status ne "0"} {
            set problem "crashed ($status)"
        } elseif {[dict get $result summaries] == 0} {
            set problem "printed no tcltest summary"
        } elseif {$collected ne [dict get $result summary]} {
            lassign [dict get $result summary] total summary_passed summary_skipped summary_failed
            set problem "results not collected: summary says $summary_passed passed,\
                $summary_failed failed, $summary_skipped skipped, the runner saw\
                [lindex $collected 1], [lindex $collected 3], [lindex $collected 2]"
        }
        if {$problem ne ""} {
            puts "BROKEN $file: $problem"
            print_tail $output 15
            incr file_failed
        }
        puts "$file: $file_passed passed, $file_failed failed"
        incr passed $file_passed
        incr failed $file_failed
    }

    # STALE KNOWN MISSES
    # Only a run of every file can tell that a listed test no longer exists.
    if {[llength $arguments] == 0} {
        foreach name [dict keys $misses] {
            if {$name ni $seen} {
                puts "known miss did not run: $name, prune the list"
                incr failed
            }
        }
    }

    set ran [expr {$passed + $failed + $known}]
    if {$ran == 0} {
        puts "no test ran"
    }
    if {$known > 0} {
        puts "$known known misses"
    }
    puts "$passed passed, $failed failed"
    if {$failed > 0 || $ran == 0} {
        return 1
    }
    return 0
}

exit [main $argv]
