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

# Each cell gets four supply sources of its own, so that the currents of
# VPWR, VPB, VGND and VNB are read apart. The caller sets root.
proc cell_lines {name suffix vector vdd} {
    global root
    set netlist [file join $root build extracted $name.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist build/extracted/$name.spice; build the cells' netlists first"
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

# One .op of a cell and its hd neighbour with the kit's ngspice init, at a
# corner given as a dict of name, process, vdd and temperature. Returns the
# eight supply currents by source name.
proc supply_currents {corner cell own_vector neighbour hd_vector} {
    global env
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
    close [file tempfile folder axtune_op]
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
