package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set generator [file join $root axtune axtune.tcl]
set simulator [file join $root flow simulate.tcl]
set description [file join $root slices bus4_16 slice.tcl]
set bench [file join $root slices bus4_16 bus4_16_test.v]
set lef [file join $root lef]
set cases [file join $here cases slice]
set models [lsort [glob -directory [file join $root verilog] axtune_*.v]]
foreach step {template netlist place def} {
    source [file join $root axtune $step.tcl]
}
set bus2_16 [file join $root slices bus2_16 slice.tcl]
set bus2_16_bench [file join $root slices bus2_16 bus2_16_test.v]

# SCRATCH FOLDER
close [file tempfile scratch axtune_slice]
file delete $scratch
file mkdir $scratch

# Writes the Verilog of a slice description from the LEF in lef_folder into
# a new scratch folder, as the build does, and returns that folder.
proc generate {description {lef_folder ""}} {
    global generator lef scratch
    if {$lef_folder eq ""} {
        set lef_folder $lef
    }
    if {[llength [glob -nocomplain -directory $lef_folder *.lef]] == 0} {
        error "no LEF files in $lef_folder"
    }
    set folder [file join $scratch run[incr ::run_count]]
    if {[catch {exec [info nameofexecutable] $generator slice $description $lef_folder $folder 2>@1} output]} {
        error "axtune slice failed on [file tail $description]: $output"
    }
    return $folder
}

# Runs the slice simulation script on a netlist and a bench with the
# committed models, and returns its exit status and the lines it printed.
# Arguments such as -DUSE_POWER_PINS go to the compiler.
proc simulate {folder netlist bench args} {
    global models
    return [simulate_with $models bus4_16_test $folder $netlist $bench {*}$args]
}

proc simulate_with {models top folder netlist bench args} {
    global simulator
    set log [file join $folder simulation.log]
    set command [list [info nameofexecutable] $simulator $top $log {*}$args $bench $netlist {*}$models]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "the slice simulation did not run: $output"
        }
        set status [lindex $error_code 2]
        # exec adds a line of its own to the output of a failed child.
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

# Generates a description's netlist and simulates it with the slice's bench.
proc run_slice {description args} {
    global bench
    set folder [generate $description]
    return [simulate $folder [file join $folder bus4_16.v] $bench {*}$args]
}

# BUS2_16 RUNS

# Writes the netlist of a bus2_16 description and simulates it with the
# slice's bench on the committed models.
proc run_bus2_16 {description args} {
    global root scratch bus2_16_bench models
    set folder [file join $scratch run[incr ::run_count]]
    file mkdir $folder
    set slice [axtune::place::read_slice $description $root]
    set netlist [file join $folder bus2_16.v]
    axtune::def::write_verilog $slice [file tail $description] $netlist
    return [simulate_with $models bus2_16_test $folder $netlist $bus2_16_bench {*}$args]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc failed {lines} {
    return [regexp {^SLICE SIMULATION FAIL: [1-9][0-9]* mismatches$} [lindex $lines end]]
}

# The outputs named in the mismatch lines.
proc mismatched {lines} {
    set outputs {}
    foreach line $lines {
        if {[regexp {^mismatch at .* (\S+) expected \S+ got \S+$} $line -> output]} {
            lappend outputs $output
        }
    }
    return [lsort -unique $outputs]
}

proc read_lines {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# THE DESCRIPTION

test slice-pass "the netlist of bus4_16 passes its bench" -body {
    run_slice $description
} -result {0 {{SLICE SIMULATION PASS: 128 vectors}}}

test slice-power-pins "the netlist with power pins passes its bench" -body {
    run_slice $description -DUSE_POWER_PINS
} -result {0 {{SLICE SIMULATION PASS: 128 vectors}}}

test slice-log "the log holds the compile command and ends on the verdict" -body {
    set folder [generate $description]
    simulate $folder [file join $folder bus4_16.v] $bench
    set log [read_lines [file join $folder simulation.log]]
    list [lindex $log 0 0] [lindex $log end]
} -result {iverilog {SLICE SIMULATION PASS: 128 vectors}}

# WRONG CONNECTIONS

test slice-wrong-select "mux2's S on S1 fails on W alone" -body {
    lassign [run_slice [case wrong_select.tcl]] status lines
    list $status [failed $lines] [mismatched $lines]
} -result {1 1 W}

test slice-swapped-data "mux2's data inputs exchanged fail on W alone" -body {
    lassign [run_slice [case swapped_data.tcl]] status lines
    list $status [failed $lines] [mismatched $lines]
} -result {1 1 W}

test slice-swapped-selects "mux4's selects exchanged fail on Z alone" -body {
    lassign [run_slice [case swapped_selects.tcl]] status lines
    list $status [failed $lines] [mismatched $lines]
} -result {1 1 Z}

# This case shows that the bench compares z both ways, a driven bit where z
# is expected and z where a value is.
test slice-wrong-enable "the buffer enabled by S1 fails on Z, driven and floating" -body {
    lassign [run_slice [case wrong_enable.tcl]] status lines
    set driven [llength [lsearch -all -regexp $lines { Z expected z{16} got [01]{16}$}]]
    set floating [llength [lsearch -all -regexp $lines { Z expected [01]{16} got z{16}$}]]
    list $status [failed $lines] [mismatched $lines] [expr {$driven > 0}] [expr {$floating > 0}]
} -result {1 1 Z 1 1}

# A case is the description with one instance line changed and one comment
# added, so that a change to the description shows here first.
test slice-cases-in-step "each wrong case differs from the description in one line" -body {
    set original [read_lines $description]
    set differences {}
    foreach name {wrong_select.tcl swapped_data.tcl swapped_selects.tcl wrong_enable.tcl} {
        set lines [lsearch -all -inline -not -glob [read_lines [case $name]] {# This is a deliberate wrong connection*}]
        set changed 0
        if {[llength $lines] != [llength $original]} {
            set changed length
        } else {
            foreach line $lines line_original $original {
                if {$line ne $line_original} {
                    incr changed
                }
            }
        }
        lappend differences $name $changed
    }
    set differences
} -result {wrong_select.tcl 1 swapped_data.tcl 1 swapped_selects.tcl 1 wrong_enable.tcl 1}

# BUS2_16

test slice-bus2-16-pass "the netlist of bus2_16 passes its bench" -body {
    run_bus2_16 $bus2_16
} -result {0 {{SLICE SIMULATION PASS: 128 vectors}}}

test slice-bus2-16-power-pins "the netlist of bus2_16 with power pins passes its bench" -body {
    run_bus2_16 $bus2_16 -DUSE_POWER_PINS
} -result {0 {{SLICE SIMULATION PASS: 128 vectors}}}

test slice-bus2-16-unswapped "the inverting mux's inputs not swapped fail on Y alone" -body {
    lassign [run_bus2_16 [case bus2_16_unswapped.tcl]] status lines
    list $status [failed $lines] [mismatched $lines]
} -result {1 1 Y}

test slice-bus2-16-swapped-data "the mux's data inputs exchanged fail on X alone" -body {
    lassign [run_bus2_16 [case bus2_16_swapped_data.tcl]] status lines
    list $status [failed $lines] [mismatched $lines]
} -result {1 1 X}

# EN has one pin, so moving it alone would leave EN on no pin, which the
# description reader refuses. The case exchanges S and EN between the
# inverting mux and the inverter, and shows that the bench compares Y's z
# both ways, as bus4_16's does Z's.
test slice-bus2-16-wrong-enable "S and EN exchanged fail on Y, driven and floating" -body {
    lassign [run_bus2_16 [case bus2_16_wrong_enable.tcl]] status lines
    set driven [llength [lsearch -all -regexp $lines { Y expected z{16} got [01]{16}$}]]
    set floating [llength [lsearch -all -regexp $lines { Y expected [01]{16} got z{16}$}]]
    list $status [failed $lines] [mismatched $lines] [expr {$driven > 0}] [expr {$floating > 0}]
} -result {1 1 Y 1 1}

# EN_N and EN are high together and low together in half of the vectors,
# so a repeater enabled by EN drives V where z is expected and floats it
# where a value is.
test slice-bus2-16-enable-polarity "the repeater enabled by EN fails on V, driven and floating" -body {
    lassign [run_bus2_16 [case bus2_16_enable_polarity.tcl]] status lines
    set driven [llength [lsearch -all -regexp $lines { V expected z{16} got [01]{16}$}]]
    set floating [llength [lsearch -all -regexp $lines { V expected [01]{16} got z{16}$}]]
    list $status [failed $lines] [mismatched $lines] [expr {$driven > 0}] [expr {$floating > 0}]
} -result {1 1 V 1 1}

test slice-bus2-16-cases-in-step "each wrong bus2_16 case differs from the description in its lines" -body {
    set original [read_lines $bus2_16]
    set differences {}
    foreach name {bus2_16_unswapped.tcl bus2_16_swapped_data.tcl bus2_16_wrong_enable.tcl bus2_16_enable_polarity.tcl} {
        set lines [lsearch -all -inline -not -glob [read_lines [case $name]] {# This is a deliberate wrong connection*}]
        set changed 0
        if {[llength $lines] != [llength $original]} {
            set changed length
        } else {
            foreach line $lines line_original $original {
                if {$line ne $line_original} {
                    incr changed
                }
            }
        }
        lappend differences $name $changed
    }
    set differences
} -result {bus2_16_unswapped.tcl 1 bus2_16_swapped_data.tcl 1 bus2_16_wrong_enable.tcl 2 bus2_16_enable_polarity.tcl 1}

# BROKEN RUNS

test slice-compile-error "a netlist that does not compile fails the run" -body {
    set folder [generate $description]
    set netlist [file join $folder truncated.v]
    set channel [open $netlist w]
    puts $channel [join [lrange [read_lines [file join $folder bus4_16.v]] 0 end-1] \n]
    close $channel
    lassign [simulate $folder $netlist $bench] status lines
    list $status [string match "slice simulation: iverilog failed with exit status *" [lindex $lines end]]
} -result {1 1}

test slice-no-verdict "a bench that stops before its verdict fails the run" -body {
    set folder [generate $description]
    lassign [simulate $folder [file join $folder bus4_16.v] [case early_finish_test.v]] status lines
    list $status [lindex $lines end]
} -result {1 {slice simulation: the run did not end on one verdict line}}

# The script finds its tools on the PATH, so a PATH with a folder that holds
# only iverilog, or nothing, stands for a machine without them.
test slice-no-vvp "a machine without vvp fails the run" -body {
    set folder [generate $description]
    set tools [file join $folder tools]
    file mkdir $tools
    file link -symbolic [file join $tools iverilog] [lindex [auto_execok iverilog] 0]
    set saved $env(PATH)
    set env(PATH) $tools
    try {
        simulate $folder [file join $folder bus4_16.v] $bench
    } finally {
        set env(PATH) $saved
    }
} -result {1 {{slice simulation: vvp is not on the PATH}}}

test slice-no-iverilog "a machine without iverilog fails the run" -body {
    set folder [generate $description]
    set tools [file join $folder tools]
    file mkdir $tools
    set saved $env(PATH)
    set env(PATH) $tools
    try {
        simulate $folder [file join $folder bus4_16.v] $bench
    } finally {
        set env(PATH) $saved
    }
} -result {1 {{slice simulation: iverilog is not on the PATH}}}

test slice-no-lef "a missing LEF folder stops the generation with a clear message" -body {
    catch {generate $description [file join $scratch no_lef]} message
    string match "no LEF files in */no_lef" $message
} -result 1

file delete -force $scratch
cleanupTests
