proc usage {} {
    puts stderr "usage: tclsh flow/simulate.tcl TOP LOG ?-DMACRO ...? SOURCE ..."
    exit 2
}

proc fail {message} {
    puts "slice simulation: $message"
    exit 1
}

# Runs a command and returns its exit status and its merged output.
proc run {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            fail "[lindex $command 0] did not run: $output"
        }
        set status [lindex $error_code 2]
        # exec adds a line of its own to the output of a failed child.
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc main {arguments} {
    if {[llength $arguments] < 3} {
        usage
    }
    lassign $arguments top log_path
    set defines {}
    set sources {}
    foreach argument [lrange $arguments 2 end] {
        if {[string match -D* $argument]} {
            lappend defines $argument
        } else {
            lappend sources $argument
        }
    }
    if {[llength $sources] == 0} {
        usage
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            fail "$source does not exist"
        }
    }
    file mkdir [file dirname $log_path]
    set program [file rootname $log_path].vvp
    file delete $program
    set log [open $log_path w]

    # COMPILE
    # The models' delays are in their specify blocks, which Icarus Verilog
    # ignores unless -gspecify is given.
    set compile [list iverilog -g2012 -gspecify -s $top -o $program {*}$defines {*}$sources]
    puts $log [join $compile]
    lassign [run $compile] status output
    if {$output ne ""} {
        puts $log $output
    }
    if {$status != 0 || ![file isfile $program]} {
        close $log
        puts $output
        fail "iverilog failed with exit status $status"
    }

    # SIMULATE
    set simulate [list vvp -n $program]
    puts $log [join $simulate]
    lassign [run $simulate] status output
    puts $log $output
    close $log

    # VERDICT
    # Only a run that ends on its single verdict line counts, so a bench that
    # stops early or prints twice fails here.
    set lines [split [string trimright $output] \n]
    set verdicts [lsearch -all -inline -regexp $lines {^SLICE SIMULATION }]
    set last [lindex $lines end]
    if {$status != 0} {
        puts $output
        fail "vvp failed with exit status $status"
    }
    if {[llength $verdicts] != 1 || $last ne [lindex $verdicts 0]} {
        puts $output
        fail "the run did not end on one verdict line"
    }
    if {![regexp {^SLICE SIMULATION PASS: [1-9][0-9]* vectors$} $last]} {
        puts $output
        exit 1
    }
    puts $last
    return 0
}

exit [main $argv]
