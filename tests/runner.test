package require tcltest
namespace import ::tcltest::*

set runner [file join [file dirname [info script]] all.tcl]

# THROWAWAY TEST FOLDERS

proc make_scratch {} {
    close [file tempfile path axtune_runner]
    file delete $path
    file mkdir $path
    file copy $::runner [file join $path all.tcl]
    return $path
}

proc write_file {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc test_file {body} {
    return "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests\n"
}

set pass_file [test_file {test pass-1 {} -body {expr 1} -result 1}]
set fail_file [test_file {test fail-1 {} -body {expr 1} -result 2}]
set crash_file "package require tcltest\nnamespace import ::tcltest::*\ntest crash-1 {} -body {expr 1} -result 1\nerror boom\ncleanupTests\n"
set silent_file "package require tcltest\nnamespace import ::tcltest::*\ntest silent-1 {} -body {expr 1} -result 1\n"
set quiet_file [test_file "tcltest::configure -verbose {}\ntest quiet-1 {} -body {expr 1} -result 1"]
set empty_file [test_file ""]
set skip_file [test_file {test skip-1 {} -constraints nowhere -body {expr 1} -result 1}]
set note_file [test_file {test note-1 {} -body {puts "note: 8 cells"; puts "other output"; expr 1} -result 1}]
set comment_only "# Tests that fail and stay in, one a line: TESTNAME reason\n"

# Writes the files (name text ...) and the known misses, runs the copied
# runner with the arguments, and returns its exit code and output.
proc run_scratch {files misses args} {
    set folder [make_scratch]
    try {
        foreach {name text} $files {
            write_file $folder $name $text
        }
        if {$misses ne "none"} {
            write_file $folder known_misses.txt $misses
        }
        set command [list [info nameofexecutable] [file join $folder all.tcl] {*}$args]
        set channel [open |[list {*}$command << {} 2>@1]]
        set output [string trimright [read $channel] \n]
        set code 0
        if {[catch {close $channel} message options]} {
            set code [lindex [dict get $options -errorcode] 2]
        }
        return [list $code $output]
    } finally {
        file delete -force $folder
    }
}

proc last_line {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

proc has_line {output line} {
    return [expr {$line in [split $output \n]}]
}

# COUNTS

test runner-1 {a passing file exits 0 with the count} -body {
    lassign [run_scratch [list pass.test $pass_file] $comment_only] code output
    list $code [last_line $output]
} -result {0 {1 passed, 0 failed}}

test runner-2 {a failing test is named with its file and exits 1} -body {
    lassign [run_scratch [list fail.test $fail_file pass.test $pass_file] $comment_only] code output
    list $code [has_line $output "FAILED fail.test: fail-1"] [last_line $output]
} -result {1 1 {1 passed, 1 failed}}

test runner-3 {a failing test shows what it returned} -body {
    lassign [run_scratch [list fail.test $fail_file] $comment_only] code output
    list [has_line $output "    ---- Result was:"] [has_line $output "    2"]
} -result {1 1}

test runner-4 {a crashing file fails and hides no other file} -body {
    lassign [run_scratch [list crash.test $crash_file pass.test $pass_file] $comment_only] code output
    list $code [string match "*BROKEN crash.test: crashed (exit status 1)*" $output] \
        [string match "*boom*" $output] [has_line $output "pass.test: 1 passed, 0 failed"] \
        [last_line $output]
} -result {1 1 1 1 {2 passed, 1 failed}}

test runner-5 {a file without a tcltest summary fails} -body {
    lassign [run_scratch [list silent.test $silent_file] $comment_only] code output
    list $code [has_line $output "BROKEN silent.test: printed no tcltest summary"] [last_line $output]
} -result {1 1 {1 passed, 1 failed}}

test runner-6 {a file that turns off per-test output fails} -body {
    lassign [run_scratch [list quiet.test $quiet_file] $comment_only] code output
    list $code [string match "*BROKEN quiet.test: results not collected*" $output] [last_line $output]
} -result {1 1 {0 passed, 1 failed}}

test runner-7 {no test at all fails} -body {
    lassign [run_scratch [list empty.test $empty_file] $comment_only] code output
    list $code [has_line $output "no test ran"] [last_line $output]
} -result {1 1 {0 passed, 0 failed}}

test runner-8 {skipped tests alone are no run, and each counts as failed} -body {
    lassign [run_scratch [list skip.test $skip_file] $comment_only] code output
    list $code [has_line $output "SKIPPED skip.test: skip-1"] [last_line $output]
} -result {1 1 {0 passed, 1 failed}}

test runner-8b {a skipped test beside a passing one fails the run} -body {
    lassign [run_scratch [list pass.test $pass_file skip.test $skip_file] $comment_only] code output
    list $code [has_line $output "SKIPPED skip.test: skip-1"] [last_line $output]
} -result {1 1 {1 passed, 1 failed}}

test runner-9 {files run sorted by name} -body {
    lassign [run_scratch [list b.test $pass_file a.test $fail_file] $comment_only] code output
    lsearch -all -inline -regexp [split $output \n] {^[ab]\.test: }
} -result {{a.test: 0 passed, 1 failed} {b.test: 1 passed, 0 failed}}

test runner-9b {a line that a test prints after note: reaches the log with its file, other output does not} -body {
    lassign [run_scratch [list note.test $note_file] $comment_only] code output
    list $code [has_line $output "note.test: note: 8 cells"] [string match "*other output*" $output] [last_line $output]
} -result {0 1 0 {1 passed, 0 failed}}

# GLOB ARGUMENT

test runner-10 {a glob runs only the files it matches} -body {
    lassign [run_scratch [list fail.test $fail_file pass.test $pass_file] $comment_only pass.test] code output
    list $code [last_line $output]
} -result {0 {1 passed, 0 failed}}

test runner-11 {a glob that matches nothing fails} -body {
    lassign [run_scratch [list pass.test $pass_file] $comment_only nothing*.test] code output
    list $code [has_line $output "no test file matches 'nothing*.test'"]
} -result {1 1}

test runner-12 {two arguments are refused} -body {
    lassign [run_scratch [list pass.test $pass_file] $comment_only a.test b.test] code output
    list $code $output
} -result {1 {usage: tclsh tests/all.tcl ?GLOB?}}

# KNOWN MISSES

test runner-13 {a listed failing test is a known miss, counted in neither} -body {
    set misses "# waiting\n\nfail-1   needs the fix in the router\n"
    lassign [run_scratch [list fail.test $fail_file pass.test $pass_file] $misses] code output
    list $code [has_line $output "known miss: fail-1 (needs the fix in the router)"] \
        [has_line $output "1 known misses"] [last_line $output]
} -result {0 1 1 {1 passed, 0 failed}}

test runner-14 {a listed test that passes fails so that the list is pruned} -body {
    lassign [run_scratch [list pass.test $pass_file] "pass-1 was broken\n"] code output
    list $code [has_line $output "known miss now passes: pass-1, prune the list"] [last_line $output]
} -result {1 1 {0 passed, 1 failed}}

test runner-15 {a listed test that never ran in a full run fails} -body {
    lassign [run_scratch [list pass.test $pass_file] "gone-1 was renamed\n"] code output
    list $code [has_line $output "known miss did not run: gone-1, prune the list"] [last_line $output]
} -result {1 1 {1 passed, 1 failed}}

test runner-16 {a listed test outside a glob is not reported} -body {
    lassign [run_scratch [list pass.test $pass_file] "gone-1 was renamed\n" pass.test] code output
    list $code [last_line $output]
} -result {0 {1 passed, 0 failed}}

test runner-17 {a known-miss line without a reason is an error} -body {
    lassign [run_scratch [list pass.test $pass_file] "# misses\nfail-1\n"] code output
    list $code $output
} -result {1 {all.tcl: known_misses.txt line 2: 'fail-1' gives a test name without a reason}}

test runner-18 {a test listed twice is an error} -body {
    lassign [run_scratch [list pass.test $pass_file] "fail-1 one\nfail-1 two\n"] code output
    list $code $output
} -result {1 {all.tcl: known_misses.txt line 2: fail-1 is listed twice}}

test runner-19 {a missing known-miss list is an error} -body {
    lassign [run_scratch [list pass.test $pass_file] none] code output
    list $code [string match "all.tcl: cannot read the known misses:*" $output]
} -result {1 1}

cleanupTests
