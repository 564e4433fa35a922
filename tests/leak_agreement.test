package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set script [file join $root benches leak_agreement.tcl]
set cases [file join $here cases measure]
set good_run [file join $cases agreement_run]

# SCRATCH FOLDER
close [file tempfile scratch axtune_leak_agreement]
file delete $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [file join $cases $name]
}

# A run folder of its own whose run.log holds the given text.
proc run_folder {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Runs the post script as signoff does, from the given folder with
# SIGNOFF_DIR and SIGNOFF_CORNER set ("" leaves one unset). Returns its
# output, or "exit N: " and its message with the case folder's path cut off.
proc agreement {corner folder arguments {start ""}} {
    global env root script cases scratch
    if {$start eq ""} {
        set start $root
    }
    set saved [pwd]
    foreach {name value} [list SIGNOFF_CORNER $corner SIGNOFF_DIR $folder] {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    cd $start
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]
    cd $saved
    unset -nocomplain env(SIGNOFF_CORNER) env(SIGNOFF_DIR)
    set output [string map [list $cases/ "" $scratch/ ""] $output]
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return "did not run: $output"
    }
    set lines [lsearch -all -inline -exact -not [split $output \n] "child process exited abnormally"]
    return "exit [lindex $code 2]: [join $lines { | }]"
}

# AGREEMENT
# The output for the good run against make measure's two currents.
proc agreed {leakage hd_leakage} {
    return "leak_agreement = [format %.6g [expr {6.8189495036e-12 / $leakage}]]\nhd_leak_agreement = [format %.6g [expr {6.8735036763e-12 / $hd_leakage}]]"
}

test leak-agreement-typical "the deck's leak over the typical row's leakage_a" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result [agreed 6.5e-12 6.87e-12]

test leak-agreement-slow "the corner picks its own row" -body {
    agreement ss_100C_1v60 $good_run [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result [agreed 7.677e-12 9.437e-12]

test leak-agreement-added-column "leakage_a is found by its header, after a column added before it" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_added_column.csv]]
} -result [agreed 6.5e-12 6.87e-12]

test leak-agreement-default-file "without a file the script reads build/measure/CELL.csv from where it starts" -setup {
    file mkdir [file join $scratch project build measure]
    file copy -force [case agreement_mux2_1.csv] [file join $scratch project build measure axtune_mux2_1.csv]
} -body {
    agreement tt_025C_1v80 $good_run axtune_mux2_1 [file join $scratch project]
} -result [agreed 6.5e-12 6.87e-12]

# MEASURE FILE

test leak-agreement-no-corner "a file without the corner's row fails" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_no_corner.csv]]
} -result {exit 1: leak_agreement: agreement_no_corner.csv has no row for the corner tt_025C_1v80}

test leak-agreement-garbled-number "a leakage_a that is not a number fails" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_garbled_number.csv]]
} -result {exit 1: leak_agreement: leakage_a at tt_025C_1v80 in agreement_garbled_number.csv is '6.5e-l2', not a number}

test leak-agreement-zero-leakage "a leakage_a of zero fails" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_zero_leakage.csv]]
} -result {exit 1: leak_agreement: leakage_a at tt_025C_1v80 in agreement_zero_leakage.csv is 0, not above zero}

test leak-agreement-no-file "a missing file fails" -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [case agreement_no_such.csv]]
} -result {exit 1: leak_agreement: no measure file agreement_no_such.csv}

test leak-agreement-short-row "a row with fewer fields than the header fails" -setup {
    set channel [open [file join $scratch short_row.csv] w]
    puts $channel "corner,leakage_a,hd_leakage_a\ntt_025C_1v80,6.5e-12"
    close $channel
} -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [file join $scratch short_row.csv]]
} -result {exit 1: leak_agreement: short_row.csv has a row of 2 fields under a header of 3: 'tt_025C_1v80,6.5e-12'}

# RUN LOG

test leak-agreement-no-run-log "a run folder without run.log fails" -body {
    agreement tt_025C_1v80 $cases [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: no run log run.log}

test leak-agreement-no-leak "a run.log without leak fails, though it gives hd_leak and leak_ratio" -body {
    set folder [run_folder no_leak "const.hd_leak = 6.8735036763e-12\ntran13.leak_ratio = 9.9206312016e-01\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: no_leak/run.log has no line 'leak = N'}

test leak-agreement-garbled-leak "a leak that is not a number fails" -body {
    set folder [run_folder garbled_leak "leak = nan\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: the deck's leak in garbled_leak/run.log is 'nan', not a number}

test leak-agreement-negative-leak "a negative leak fails" -body {
    set folder [run_folder negative_leak "const.leak = -6.8e-12\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: the deck's leak in negative_leak/run.log is -6.8e-12, not above zero}

test leak-agreement-leak-twice "a leak printed twice fails" -body {
    set folder [run_folder twice "const.leak = 6.8e-12\nconst.leak = 7.1e-12\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: twice/run.log gives leak 2 times}

test leak-agreement-no-hd-leak "a run.log without hd_leak fails, though it gives leak" -body {
    set folder [run_folder no_hd_leak "const.leak = 6.8189495036e-12\ntran13.leak_ratio = 9.9206312016e-01\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: no_hd_leak/run.log has no line 'hd_leak = N'}

test leak-agreement-garbled-hd-leak "an hd_leak that is not a number fails" -body {
    set folder [run_folder garbled_hd_leak "const.leak = 6.8e-12\nconst.hd_leak = 6.8e-l2\n"]
    agreement tt_025C_1v80 $folder [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: the deck's hd_leak in garbled_hd_leak/run.log is '6.8e-l2', not a number}

test leak-agreement-no-hd-column "a file without hd_leakage_a fails" -setup {
    set channel [open [file join $scratch no_hd_column.csv] w]
    puts $channel "corner,leakage_a\ntt_025C_1v80,6.5e-12"
    close $channel
} -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [file join $scratch no_hd_column.csv]]
} -result {exit 1: leak_agreement: no_hd_column.csv has no column hd_leakage_a in its header 'corner,leakage_a'}

test leak-agreement-zero-hd-leakage "an hd_leakage_a of zero fails" -setup {
    set channel [open [file join $scratch zero_hd.csv] w]
    puts $channel "corner,leakage_a,hd_leakage_a\ntt_025C_1v80,6.5e-12,0"
    close $channel
} -body {
    agreement tt_025C_1v80 $good_run [list axtune_mux2_1 [file join $scratch zero_hd.csv]]
} -result {exit 1: leak_agreement: hd_leakage_a at tt_025C_1v80 in zero_hd.csv is 0, not above zero}

# SETTINGS

test leak-agreement-no-corner-set "without SIGNOFF_CORNER the script fails" -body {
    agreement "" $good_run [list axtune_mux2_1 [case agreement_mux2_1.csv]]
} -result {exit 1: leak_agreement: SIGNOFF_CORNER is not set; signoff sets it for a bench's post script}

test leak-agreement-no-cell "without a cell the script fails" -body {
    agreement tt_025C_1v80 $good_run {}
} -result {exit 1: leak_agreement: usage: tclsh benches/leak_agreement.tcl CELL ?MEASURE_CSV?}

file delete -force $scratch
cleanupTests
