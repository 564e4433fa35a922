package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise views} {
    source [file join $root axtune $step.tcl]
}
set typical [file join $root build lib axtune__tt_025C_1v80.lib]

# Runs a hand-written bench from benches/ on the extracted cells at tt, 25 C,
# with the kit's ngspice init, and returns its output. A bench that ngspice
# reports an error on fails.
proc run_bench {bench cells} {
    global env root
    close [file tempfile folder axtune_bench]
    file delete $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set lines [list "* $bench on the extracted cells" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist; run make first"
        }
        lappend lines ".include \"$netlist\""
    }
    lappend lines [axtune::characterise::options] ".temp 25" ".include \"[file join $root benches $bench]\""
    set channel [open [file join $folder wrapper.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {exec sh -c "cd '$folder' && ngspice -b wrapper.sp 2>&1"} output]
    file delete -force $folder
    if {$status} {
        error "ngspice failed on $bench: [string range $output end-400 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported on $bench: $line"
        }
    }
    return $output
}

# The Liberty's leakage figures of a cell in A: the cell's and each state's.
proc liberty_leakage {cell} {
    global typical
    set channel [open $typical]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$typical has no cell $cell"
    }
    set end [string first "pg_pin" $text $start]
    set block [string range $text $start $end]
    if {![regexp {cell_leakage_power : ([0-9.eE+-]+);} $block -> cell_figure]} {
        error "$typical gives no cell_leakage_power for $cell"
    }
    set states [dict create]
    foreach {- when value} [regexp -all -inline {when : "([^"]+)";\s*value : ([0-9.eE+-]+);} $block] {
        dict set states $when [expr {$value * 1e-9 / 1.8}]
    }
    return [list [expr {$cell_figure * 1e-9 / 1.8}] $states]
}

# Sums the currents by hand: a vector leaks the larger of what VPWR and VPB
# give together and what VGND and VNB take together.
proc by_hand {currents suffix} {
    set drawn [expr {-([dict get $currents i(vpwr_$suffix)] + [dict get $currents i(vpb_$suffix)])}]
    set returned [expr {[dict get $currents i(vgnd_$suffix)] + [dict get $currents i(vnb_$suffix)]}]
    return [expr {max($drawn, $returned)}]
}

# Blocks of the bench output: header line, then 'i(name) = value' lines.
proc blocks {output prefix} {
    set result {}
    set header ""
    foreach line [split $output \n] {
        if {[regexp "^$prefix (.*)$" $line -> header]} {
            lappend result $header [dict create]
            continue
        }
        if {$header ne "" && [regexp {^(i\([a-z_]+\)) = (\S+)$} $line -> name value]} {
            lset result end [dict replace [lindex $result end] $name $value]
        }
    }
    return $result
}

proc close_to {measured expected share} {
    return [expr {abs($measured - $expected) <= $share * abs($expected)}]
}

set leakage_output ""
test built-leakage-bench "the leakage bench runs" -body {
    set leakage_output [run_bench check_leakage.sp {axtune_einvn_1 axtune_mux2_1 axtune_ebufn_2}]
    list [llength [blocks $leakage_output einvn]] [llength [blocks $leakage_output ebufn]]
} -result {16 16}

# A three-state cell's states by hand: with TE_B high the driver is off, and
# the worse of Z held at 0 and at 1 counts.
proc three_state_leakage {cell prefix free held} {
    global leakage_output
    lassign [liberty_leakage $cell] cell_figure states
    set by_state [dict create]
    foreach {header currents} [blocks $leakage_output $prefix] {
        regexp {a=(\S+) te_b=(\S+) z=(\S+)} $header -> a te z
        set when "[expr {$a > 0.9 ? "A" : "!A"}]&[expr {$te > 0.9 ? "TE_B" : "!TE_B"}]"
        set figure [by_hand $currents [expr {$te > 0.9 ? $held : $free}]]
        if {![dict exists $by_state $when] || $figure > [dict get $by_state $when]} {
            dict set by_state $when $figure
        }
    }
    set problems {}
    dict for {when figure} $by_state {
        if {![close_to [dict get $states $when] $figure 0.02]} {
            lappend problems "$when: Liberty [dict get $states $when], by hand $figure"
        }
    }
    set worst [tcl::mathfunc::max {*}[dict values $by_state]]
    if {![close_to $cell_figure $worst 0.02]} {
        lappend problems "cell: Liberty $cell_figure, by hand $worst"
    }
    list [dict size $by_state] $problems
}

test built-leakage-einvn "each einvn_1 state and the worst agree with an .op run summed by hand" -body {
    three_state_leakage axtune_einvn_1 einvn e h
} -result {4 {}}

test built-leakage-ebufn "each ebufn_2 state and the worst agree with an .op run summed by hand" -body {
    three_state_leakage axtune_ebufn_2 ebufn f g
} -result {4 {}}

test built-leakage-mux2 "each mux2_1 state and the worst agree with an .op run summed by hand" -body {
    lassign [liberty_leakage axtune_mux2_1] cell_figure states
    set by_state [dict create]
    foreach {header currents} [blocks $leakage_output mux2] {
        regexp {a0=(\S+) a1=(\S+) s=(\S+)} $header -> a0 a1 s
        set when "[expr {$a0 > 0.9 ? "A0" : "!A0"}]&[expr {$a1 > 0.9 ? "A1" : "!A1"}]&[expr {$s > 0.9 ? "S" : "!S"}]"
        dict set by_state $when [by_hand $currents m]
    }
    set problems {}
    dict for {when figure} $by_state {
        if {![close_to [dict get $states $when] $figure 0.02]} {
            lappend problems "$when: Liberty [dict get $states $when], by hand $figure"
        }
    }
    set worst [tcl::mathfunc::max {*}[dict values $by_state]]
    if {![close_to $cell_figure $worst 0.02]} {
        lappend problems "cell: Liberty $cell_figure, by hand $worst"
    }
    list [dict size $by_state] $problems
} -result {8 {}}

# The disable arc from Z at 1 is the cell_fall table of TE_B's
# three_state_disable group, here at 0.15 ns and 6 fF.
test built-disable-point "one einvn_1 disable point agrees with a second simulation" -body {
    set output [run_bench check_disable_einvn_1.sp axtune_einvn_1]
    if {![regexp {disable = ([0-9.eE+-]+)} $output -> measured]} {
        error "the bench printed no disable time"
    }
    set channel [open $typical]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"axtune_einvn_1\")" $text]
    set group [string first {timing_type : "three_state_disable";} $text $start]
    if {![regexp -start $group -indices {cell_fall \(\w+\) \{} $text found]} {
        error "the disable group of axtune_einvn_1 has no cell_fall table"
    }
    set table [lindex $found 0]
    set block [string range $text $table [string first "\}" $text $table]]
    regexp {index_1\("([^"]*)"\)} $block -> first
    regexp {index_2\("([^"]*)"\)} $block -> second
    set row [lsearch -real [lmap value [split $first ,] {string trim $value}] 0.15]
    set column [lsearch -real [lmap value [split $second ,] {string trim $value}] 0.006]
    if {$row < 0 || $column < 0} {
        error "the disable table has no point at 0.15 ns and 6 fF"
    }
    set rows [regexp -all -inline {"[-0-9.e, ]+"} [lindex [regexp -inline {values\((.*?)\);} $block] 1]]
    set entry [string trim [lindex [split [string trim [lindex $rows $row] {"}] ,] $column]]
    set measured_ns [expr {$measured * 1e9}]
    if {[close_to $measured_ns $entry 0.02]} {
        return ok
    }
    return "table $entry ns, second simulation $measured_ns ns"
} -result ok

cleanupTests
