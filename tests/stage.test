package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set stage [file join [file dirname [info script]] .. flow stage.py]

proc run_stage {args} {
    global stage
    set code [catch {exec python3 $stage {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test stage-pass-through-0 "a passing command exits 0 and says so" -body {
    lassign [run_stage quiet true] status output
    list $status [regexp {^stage quiet: nproc \d+, wall [0-9.]+ s, cpu [0-9.]+ s \([0-9.]+ CPU-minutes\), exit 0$} $output]
} -result {0 1}

test stage-pass-through-1 "a failing command's status is passed on" -body {
    lassign [run_stage failing false] status output
    list $status [regexp -line {^stage failing: .*, exit 1$} $output]
} -result {1 1}

test stage-missing-command "a command that does not exist fails the stage" -body {
    lassign [run_stage missing no_such_command_here] status output
    list [expr {$status != 0}] [string match "stage missing: cannot run no_such_command_here: *" $output]
} -result {1 1}

test stage-no-command "a stage with no command fails" -body {
    lassign [run_stage empty] status output
    list [expr {$status != 0}] [string match "usage: *" $output]
} -result {1 1}

# A child that spends about 0.3 s of CPU must show it, and its wall time.
test stage-cpu-counted "child CPU time is counted" -body {
    lassign [run_stage busy python3 -c {import time
t = time.process_time()
while time.process_time() - t < 0.3: pass}] status output
    regexp {wall ([0-9.]+) s, cpu ([0-9.]+) s} $output -> wall cpu
    list $status [expr {$cpu >= 0.2 && $cpu < 2}] [expr {$wall >= 0.2}]
} -result {0 1 1}

cleanupTests
