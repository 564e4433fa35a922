package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
foreach step {template netlist function characterise measure} {
    source [file join $root axtune $step.tcl]
}
set cell axtune_mux2_1
set neighbour sky130_fd_sc_hd__mux2_1
set measured [file join $root build measure corners $cell.csv]
if {![file exists $measured]} {
    error "no build/measure/corners/$cell.csv; run make corners first"
}
set rows [axtune::measure::read_csv $measured]

# A side or vector as the measure file writes it, such as 'A0=1 A1=0 S=1'.
proc levels {text} {
    set result [dict create]
    foreach word $text {
        lassign [split $word =] pin level
        dict set result $pin $level
    }
    return $result
}

proc close_to {measured expected share} {
    return [expr {abs($measured - $expected) <= $share * abs($expected)}]
}

proc subcircuit_ports {netlist name} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $name (.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $name"
    }
    return $ports
}

# HAND-WRITTEN OPERATING POINT
# Each cell gets four supply sources of its own at the corner's supply, so
# that the currents of VPWR, VPB, VGND and VNB are read apart and summed
# here by hand.
proc cell_lines {name suffix vector vdd} {
    global root
    set netlist [file join $root build extracted $name.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist build/extracted/$name.spice; run make corners first"
    }
    set lines [list ".include \"$netlist\""]
    foreach supply {vpwr vpb} {
        lappend lines "${supply}_$suffix ${supply}_$suffix 0 $vdd"
    }
    foreach supply {vgnd vnb} {
        lappend lines "${supply}_$suffix ${supply}_$suffix 0 0"
    }
    set nodes {}
    foreach port [subcircuit_ports $netlist $name] {
        set node [string tolower $port]_$suffix
        if {[dict exists $vector $port]} {
            lappend lines "vin_$node $node 0 [expr {[dict get $vector $port] ? $vdd : 0}]"
        }
        lappend nodes $node
    }
    lappend lines "x_cell_$suffix $nodes $name"
    return $lines
}

proc supply_currents {corner own_vector hd_vector} {
    global env cell neighbour
    set vdd [dict get $corner vdd]
    set lines [list "* $cell and $neighbour at their worst vectors at [dict get $corner name]" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [dict get $corner process]" \
        [axtune::characterise::options] ".temp [dict get $corner temperature]"]
    lappend lines {*}[cell_lines $cell a $own_vector $vdd] {*}[cell_lines $neighbour h $hd_vector $vdd]
    set sources {}
    foreach suffix {a h} {
        foreach supply {vpwr vpb vgnd vnb} {
            lappend sources i(${supply}_$suffix)
        }
    }
    lappend lines .control op "print $sources" .endc .end
    close [file tempfile folder axtune_corner_op]
    file delete $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} output]
    file delete -force $folder
    if {$status} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    set currents [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported: $line"
        }
        if {[regexp {^(i\([a-z_]+\)) = (\S+)$} $line -> name value]} {
            dict set currents $name $value
        }
    }
    if {[dict size $currents] != 8} {
        error "ngspice printed [dict size $currents] of the 8 supply currents"
    }
    return $currents
}

# A vector leaks the larger of what VPWR and VPB give together and what VGND
# and VNB take together.
proc by_hand {currents suffix} {
    set drawn [expr {-([dict get $currents i(vpwr_$suffix)] + [dict get $currents i(vpb_$suffix)])}]
    set returned [expr {[dict get $currents i(vgnd_$suffix)] + [dict get $currents i(vnb_$suffix)]}]
    return [expr {max($drawn, $returned)}]
}

# WORST-VECTOR LEAKAGE AT EACH EXTRA CORNER
# The deck takes each corner's process, supply and temperature as written
# here, not from the corner parser that make corners uses.
set hand_corners {
    ff_n40C_1v95 {name ff_n40C_1v95 process ff vdd 1.95 temperature -40}
    tt_125C_1v80 {name tt_125C_1v80 process tt vdd 1.8 temperature 125}
}
dict for {corner_name corner} $hand_corners {
    test corners-leakage-$corner_name "the mux2_1 leakage at $corner_name agrees with an .op run summed by hand" -body {
        if {![dict exists $rows $corner_name]} {
            error "build/measure/corners/$cell.csv has no row at $corner_name"
        }
        set row [dict get $rows $corner_name]
        set currents [supply_currents $corner [levels [dict get $row worst_vector]] [levels [dict get $row hd_worst_vector]]]
        set own [by_hand $currents a]
        set hd [by_hand $currents h]
        puts [format "note: %s at %s: by hand %.4g A against %.4g A, %s %.4g A against %.4g A" $cell $corner_name \
            $own [dict get $row leakage_a] $neighbour $hd [dict get $row hd_leakage_a]]
        set problems {}
        if {![close_to $own [dict get $row leakage_a] 0.02]} {
            lappend problems "$cell: by hand $own A, measured [dict get $row leakage_a] A"
        }
        if {![close_to $hd [dict get $row hd_leakage_a] 0.02]} {
            lappend problems "$neighbour: by hand $hd A, measured [dict get $row hd_leakage_a] A"
        }
        set problems
    } -result {}
}

cleanupTests
