package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set script [file join $root flow pin_access.tcl]
set cases [file join $here cases pin_access]
set site [file join $root lef axtune_bit.lef]
set tap [file join $root lef axtune_tap_1.lef]

# SCRATCH FOLDER
close [file tempfile scratch axtune_pin_access]
file delete $scratch
file mkdir $scratch

# Runs the pin-access script in OpenROAD on the given LEF files and returns
# its exit status, the lines that it reports and the report file's lines.
proc pin_access {lefs args} {
    global env script scratch
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on the PATH"
    }
    set run [file join $scratch run[incr ::run_count]]
    set saved [array get env AXTUNE_PIN_ACCESS_*]
    set env(AXTUNE_PIN_ACCESS_RUN) $run
    set env(AXTUNE_PIN_ACCESS_LEF) $lefs
    foreach {name value} $args {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set code [catch {exec openroad -no_init -threads 1 -exit $script 2>@1} output options]
    array unset env AXTUNE_PIN_ACCESS_*
    array set env $saved
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "openroad did not run: $output"
        }
        set status [lindex $error_code 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {access points$|^pin access: |^PIN ACCESS } $line]} {
            lappend lines [regsub -all { +} $line { }]
        }
    }
    set report {}
    if {[file exists [file join $run report.txt]]} {
        set channel [open [file join $run report.txt]]
        set report [split [string trim [read $channel]] \n]
        close $channel
    }
    return [list $status $lines $report]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# SHIPPED CELLS

test pin-access-shipped "every signal pin of the committed row cells has access" -body {
    lassign [pin_access [list $site $tap [file join $root lef axtune_einvn_1.lef]]] status lines
    set counted 0
    foreach line $lines {
        if {[regexp {^axtune_einvn_1 (R0|MX) (\S+) (\d+) access points$} $line -> orientation pin count]} {
            incr counted
            if {$count < 1} {
                return "no access for $pin in $orientation"
            }
        }
    }
    list $status $counted [lindex $lines end]
} -result {0 6 {PIN ACCESS PASS}}

test pin-access-first-cell "the first cell's LEF as it landed fails, naming TE_B" -body {
    lassign [pin_access [list $site $tap [case axtune_einvn_1.lef]]] status lines
    list $status [lsearch -all -inline $lines {axtune_einvn_1 * TE_B 0 access points}] [lindex $lines end]
} -result {1 {{axtune_einvn_1 R0 TE_B 0 access points} {axtune_einvn_1 MX TE_B 0 access points}} {PIN ACCESS FAIL}}

test pin-access-report "the report file holds the printed lines" -body {
    lassign [pin_access [list $site $tap [case axtune_einvn_1.lef]]] status lines report
    expr {[regsub -all { +} [join $report \n] { }] eq [join $lines \n]}
} -result 1

# LIMIT

test pin-access-mcon-pad "a pin of exactly one mcon has one access point" -body {
    lassign [pin_access [list $site $tap [case mcon_pad.lef]]] status lines
    list $status $lines
} -result {0 {{axtune_case_mcon R0 P 1 access points} {axtune_case_mcon MX P 1 access points} {pin access: 2 pins in R0 and MX, each with an access point} {PIN ACCESS PASS}}}

test pin-access-short-pad "a pin one grid step shorter than an mcon has none" -body {
    lassign [pin_access [list $site $tap [case short_pad.lef]]] status lines
    list $status $lines
} -result {1 {{axtune_case_short R0 P 0 access points} {axtune_case_short MX P 0 access points} {pin access: 2 of 2 pins have no access point} {PIN ACCESS FAIL}}}

test pin-access-either-order "a short pin fails whether it comes first or last" -body {
    lassign [pin_access [list $site $tap [case one_short_pin.lef]]] status lines
    list $status [lsearch -all -inline $lines {* 0 access points}] [lindex $lines end]
} -result {1 {{axtune_case_first R0 P 0 access points} {axtune_case_last R0 Q 0 access points} {axtune_case_first MX P 0 access points} {axtune_case_last MX Q 0 access points}} {PIN ACCESS FAIL}}

# BROKEN INPUTS

test pin-access-missing-lef "a missing LEF fails the run" -body {
    lassign [pin_access [list $site $tap [case no_such_cell.lef]]] status lines
    list $status [string match "pin access: * does not exist" [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {PIN ACCESS FAIL}}

test pin-access-truncated-lef "a LEF that OpenROAD cannot read fails the run" -body {
    lassign [pin_access [list $site $tap [case truncated.lef]]] status lines
    list $status [string match "pin access: OpenROAD error: *" [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {PIN ACCESS FAIL}}

test pin-access-no-tap "a run without a tap cell fails" -body {
    lassign [pin_access [list $site [case mcon_pad.lef]]] status lines
    list $status $lines
} -result {1 {{pin access: no tap cell (CLASS CORE WELLTAP) among the LEF files} {PIN ACCESS FAIL}}}

test pin-access-no-cell "a run with no row cell fails" -body {
    lassign [pin_access [list $site $tap]] status lines
    list $status $lines
} -result {1 {{pin access: no row cell among the LEF files} {PIN ACCESS FAIL}}}

test pin-access-no-list "a run without a LEF list fails" -body {
    lassign [pin_access {} AXTUNE_PIN_ACCESS_LEF {}] status lines
    list $status $lines
} -result {1 {{pin access: AXTUNE_PIN_ACCESS_LEF is not set} {PIN ACCESS FAIL}}}

file delete -force $scratch
cleanupTests
