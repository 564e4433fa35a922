namespace eval axtune::place {
    # The fixed bus-track positions at the two ends of a bit, as zero-width
    # pseudo cells. Instance names are identifiers, so these cannot clash.
    variable left_end {left end}
    variable right_end {right end}
}

# SLICE DESCRIPTION

proc axtune::place::identifier {name} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]
}

# The variables that a description file sets, read in a safe interpreter.
# A missing file, a script error or a missing variable is an error whose
# message begins with the kind of description.
proc axtune::place::read_settings {kind path keys} {
    if {![file isfile $path]} {
        error "$kind: no file $path"
    }
    set channel [open $path r]
    set script [::read $channel]
    close $channel
    set interpreter [interp create -safe]
    if {[catch {$interpreter eval $script} message]} {
        interp delete $interpreter
        error "$kind: $path: $message"
    }
    set settings [dict create]
    foreach key $keys {
        if {![$interpreter eval [list info exists $key]]} {
            interp delete $interpreter
            error "$kind: $path does not set $key"
        }
        dict set settings $key [$interpreter eval [list set $key]]
    }
    interp delete $interpreter
    return $settings
}

# Reads a slice description and checks it against the plans of its cells in
# cells/CELL/cell.tcl under root. Any fault is an error and nothing is kept.
proc axtune::place::read_slice {path root} {
    set slice [read_settings slice $path {name bits tap ports instances}]
    set name [dict get $slice name]
    if {![identifier $name]} {
        error "slice: $path: name '$name' is not an identifier"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $slice bits]]} {
        error "slice: $path: bits '[dict get $slice bits]' is not a whole number"
    }
    set bits [dict get $slice bits]
    set tracks [expr {round([axtune::template::get bit_pitch] / [axtune::template::get met3_pitch])}]
    set tap_plan [cell_plan $path $root [dict get $slice tap]]
    if {[dict get $tap_plan kind] ne "tap"} {
        error "slice: $path: tap [dict get $slice tap] is a [dict get $tap_plan kind] cell"
    }

    # PORTS
    set ports [dict get $slice ports]
    if {[catch {dict size $ports}] || [llength $ports] % 2} {
        error "slice: $path: ports is not a list of ports and their attributes"
    }
    set used_tracks [dict create]
    dict for {port attributes} $ports {
        if {![identifier $port]} {
            error "slice: $path: port '$port' is not an identifier"
        }
        if {[catch {dict size $attributes}] || [llength $attributes] % 2} {
            error "slice: $path: port $port has attributes '$attributes', not key and value pairs"
        }
        foreach key [dict keys $attributes] {
            if {$key ni {direction width end track}} {
                error "slice: $path: port $port has an unknown attribute '$key'"
            }
        }
        if {![dict exists $attributes direction]} {
            error "slice: $path: port $port has no direction"
        }
        set direction [dict get $attributes direction]
        if {$direction ni {input output power ground}} {
            error "slice: $path: port $port has direction $direction"
        }
        if {$direction in {power ground}} {
            if {[dict size $attributes] > 1} {
                error "slice: $path: supply port $port has more than a direction"
            }
            if {$port ni [axtune::template::supplies]} {
                error "slice: $path: supply port $port is not one of [axtune::template::supplies]"
            }
            continue
        }
        if {![dict exists $attributes width]} {
            if {$direction ne "input" || [dict exists $attributes end] || [dict exists $attributes track]} {
                error "slice: $path: port $port is one wire, which only a select or enable input across every bit may be"
            }
            continue
        }
        if {[dict get $attributes width] ne $bits} {
            error "slice: $path: port $port is [dict get $attributes width] wide, not the slice's $bits bits"
        }
        foreach key {end track} {
            if {![dict exists $attributes $key]} {
                error "slice: $path: bus port $port has no $key"
            }
        }
        set end [dict get $attributes end]
        set expected [expr {$direction eq "input" ? "left" : "right"}]
        if {$end ne $expected} {
            error "slice: $path: $direction port $port ends at the $end end, where the slice takes the $expected"
        }
        set track [dict get $attributes track]
        if {![regexp {^(0|[1-9][0-9]*)$} $track] || $track >= $tracks} {
            error "slice: $path: port $port has track '$track', and a bit has met3 tracks 0 to [expr {$tracks - 1}]"
        }
        if {[dict exists $used_tracks $end $track]} {
            error "slice: $path: ports [dict get $used_tracks $end $track] and $port share met3 track $track at the $end end"
        }
        dict set used_tracks $end $track $port
    }
    foreach supply [axtune::template::supplies] {
        if {![dict exists $ports $supply]} {
            error "slice: $path: no supply port $supply"
        }
    }

    # INSTANCES
    set instances [dict get $slice instances]
    if {[catch {dict size $instances}] || [llength $instances] % 2} {
        error "slice: $path: instances is not a list of instances and their attributes"
    }
    if {![dict size $instances]} {
        error "slice: $path: no instances"
    }
    set drivers [dict create]
    set loads [dict create]
    dict for {instance attributes} $instances {
        if {![identifier $instance]} {
            error "slice: $path: instance '$instance' is not an identifier"
        }
        if {[catch {dict size $attributes}] || [llength $attributes] % 2
                || ![dict exists $attributes cell] || ![dict exists $attributes pins]} {
            error "slice: $path: instance $instance needs a cell and its pins"
        }
        set plan [cell_plan $path $root [dict get $attributes cell]]
        if {[dict get $plan kind] ne "logic"} {
            error "slice: $path: instance $instance is a [dict get $plan kind] cell, not a logic cell"
        }
        set connections [dict get $attributes pins]
        if {[catch {dict size $connections}] || [llength $connections] % 2} {
            error "slice: $path: instance $instance has pins '$connections', not pin and net pairs"
        }
        set signal_pins {}
        dict for {pin pin_attributes} [dict get $plan pins] {
            if {[dict get $pin_attributes direction] ni {power ground}} {
                lappend signal_pins $pin
            }
        }
        dict for {pin net} $connections {
            if {$pin ni $signal_pins} {
                error "slice: $path: [dict get $attributes cell] has no signal pin $pin (instance $instance)"
            }
            if {![identifier $net]} {
                error "slice: $path: instance $instance pin $pin is on '$net', which is not an identifier"
            }
            if {[dict exists $ports $net] && [dict get $ports $net direction] in {power ground}} {
                error "slice: $path: instance $instance pin $pin is on the supply $net"
            }
            if {[dict get $plan pins $pin direction] eq "output"} {
                dict lappend drivers $net $instance/$pin
            } else {
                dict lappend loads $net $instance/$pin
            }
        }
        foreach pin $signal_pins {
            if {![dict exists $connections $pin]} {
                error "slice: $path: instance $instance leaves pin $pin unconnected"
            }
        }
        dict set instances $instance plan $plan
    }
    dict set slice instances $instances

    # NETS
    foreach net [lsort -unique [concat [dict keys $drivers] [dict keys $loads]]] {
        set driven [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
        set port_direction [expr {[dict exists $ports $net] ? [dict get $ports $net direction] : ""}]
        if {$port_direction eq "input"} {
            if {[llength $driven]} {
                error "slice: $path: the input port $net is driven by [join $driven {, }]"
            }
            continue
        }
        if {[llength $driven] != 1} {
            error "slice: $path: net $net has [llength $driven] drivers[expr {[llength $driven] ? " ([join $driven {, }])" : ""}]"
        }
        if {$port_direction eq "" && ![dict exists $loads $net]} {
            error "slice: $path: net $net drives nothing"
        }
    }
    dict for {port attributes} $ports {
        if {[dict get $attributes direction] in {power ground}} {
            continue
        }
        if {![dict exists $drivers $port] && ![dict exists $loads $port]} {
            error "slice: $path: port $port is on no pin"
        }
    }
    return $slice
}

proc axtune::place::cell_plan {path root cell} {
    if {![identifier $cell]} {
        error "slice: $path: cell '$cell' is not an identifier"
    }
    set plan_path [file join $root cells $cell cell.tcl]
    if {![file isfile $plan_path]} {
        error "slice: $path: cell $cell does not exist (no cells/$cell/cell.tcl)"
    }
    return [axtune::netlist::read_plan $plan_path]
}

# The nets of one bit: each instance's signal nets, once each, in the
# description's order, and the nets of the two pseudo cells.
proc axtune::place::bit_nets {slice} {
    set cells {}
    dict for {instance attributes} [dict get $slice instances] {
        lappend cells [list $instance [lsort -unique [dict values [dict get $attributes pins]]]]
    }
    set left {}
    set right {}
    dict for {port attributes} [dict get $slice ports] {
        if {[dict exists $attributes end]} {
            lappend [dict get $attributes end] $port
        }
    }
    return [list $cells $left $right]
}

# BLOCK DESCRIPTION

# Reads a block description: its name and its slices, left to right, each
# from NAME/slice.tcl in the description's folder. The slices abut, so they
# must have the same bits, share no port, and never put the right-end pin of
# one and the left-end pin of the next on the same met3 track.
proc axtune::place::read_block {path root} {
    set block [read_settings block $path {name slices}]
    set name [dict get $block name]
    if {![identifier $name]} {
        error "block: $path: name '$name' is not an identifier"
    }
    set names [dict get $block slices]
    if {[catch {llength $names}] || ![llength $names]} {
        error "block: $path: slices is not a list of one slice or more"
    }

    # SLICES
    set slices {}
    set owners [dict create]
    foreach slice_name $names {
        if {![identifier $slice_name]} {
            error "block: $path: slice '$slice_name' is not an identifier"
        }
        if {$slice_name in [lmap slice $slices {dict get $slice name}]} {
            error "block: $path: slice $slice_name is listed twice"
        }
        set slice_path [file join [file dirname $path] $slice_name slice.tcl]
        if {![file isfile $slice_path]} {
            error "block: $path: slice $slice_name does not exist (no $slice_name/slice.tcl beside the description)"
        }
        set slice [read_slice $slice_path $root]
        if {[dict get $slice name] ne $slice_name} {
            error "block: $path: $slice_name/slice.tcl describes [dict get $slice name]"
        }
        if {[llength $slices] && [dict get $slice bits] != [dict get [lindex $slices 0] bits]} {
            error "block: $path: slices [dict get [lindex $slices 0] name] and $slice_name have\
                [dict get [lindex $slices 0] bits] and [dict get $slice bits] bits"
        }
        dict for {port attributes} [dict get $slice ports] {
            if {[dict get $attributes direction] in {power ground}} {
                continue
            }
            if {[dict exists $owners $port]} {
                error "block: $path: port $port is in both [dict get $owners $port] and $slice_name"
            }
            dict set owners $port $slice_name
        }
        dict set slice description $slice_path
        lappend slices $slice
    }

    # ABUTMENT
    foreach left [lrange $slices 0 end-1] right [lrange $slices 1 end] {
        set leaving [dict create]
        dict for {port attributes} [dict get $left ports] {
            if {[dict exists $attributes end] && [dict get $attributes end] eq "right"} {
                dict set leaving [dict get $attributes track] $port
            }
        }
        dict for {port attributes} [dict get $right ports] {
            if {[dict exists $attributes end] && [dict get $attributes end] eq "left"
                    && [dict exists $leaving [dict get $attributes track]]} {
                error "block: $path: [dict get $left name]'s [dict get $leaving [dict get $attributes track]] and\
                    [dict get $right name]'s $port meet on met3 track [dict get $attributes track] where the slices abut"
            }
        }
    }
    dict set block slices $slices
    return $block
}

# CELL ORDER

# Net to the cells and pseudo cells that it connects.
proc axtune::place::members {cells left right} {
    variable left_end
    variable right_end
    set members [dict create]
    foreach net $left {
        dict lappend members $net $left_end
    }
    foreach net $right {
        dict lappend members $net $right_end
    }
    foreach cell $cells {
        lassign $cell name nets
        foreach net $nets {
            dict lappend members $net $name
        }
    }
    return $members
}

# The nets with cells both inside and outside the given group: the nets open
# at the cut between the group and the rest of the row.
proc axtune::place::open_nets {members group} {
    set nets {}
    dict for {net cells} $members {
        set inside 0
        set outside 0
        foreach cell $cells {
            if {$cell in $group} {
                incr inside
            } else {
                incr outside
            }
        }
        if {$inside && $outside} {
            lappend nets $net
        }
    }
    return $nets
}

# The nets of a cell whose cells are all placed once it is.
proc axtune::place::finished_nets {members nets placed} {
    set finished {}
    foreach net $nets {
        set done 1
        foreach cell [dict get $members $net] {
            if {$cell ni $placed} {
                set done 0
                break
            }
        }
        if {$done} {
            lappend finished $net
        }
    }
    return $finished
}

# The one-dimensional placement of "A Polycell Layout Method with Automatic
# Cell Generation", section 3, part 2. The pseudo cells hold the two ends,
# and the row grows from both at once: a cell on the left, then one on the
# right, each with the fewest open nets and on a tie the fewest finished
# nets; a tie of both goes to the cell listed first. A cell's open nets are
# those open at the cut beside it, on the side that it grows, so that a net
# between the two placed ends still counts, and each count is the density
# of one gap of the final row.
proc axtune::place::order {cells left right} {
    variable left_end
    variable right_end
    set members [members $cells $left $right]
    set nets_of [dict create]
    foreach cell $cells {
        dict set nets_of {*}$cell
    }
    set sides [dict create left [list $left_end] right [list $right_end]]
    set unplaced [dict keys $nets_of]
    set steps {}
    while {[llength $unplaced]} {
        foreach side {left right} {
            if {![llength $unplaced]} {
                break
            }
            set placed [concat [dict get $sides left] [dict get $sides right]]
            set best ""
            foreach cell $unplaced {
                set open [llength [open_nets $members [concat [dict get $sides $side] [list $cell]]]]
                set finished [llength [finished_nets $members [dict get $nets_of $cell] [concat $placed [list $cell]]]]
                if {$best eq "" || $open < $best_open || ($open == $best_open && $finished < $best_finished)} {
                    set best $cell
                    set best_open $open
                    set best_finished $finished
                }
            }
            dict lappend sides $side $best
            set unplaced [lsearch -all -inline -exact -not $unplaced $best]
            lappend steps [list $side $best $best_open $best_finished]
        }
    }
    set order [concat [lrange [dict get $sides left] 1 end] [lreverse [lrange [dict get $sides right] 1 end]]]
    set gaps [gaps $order $members]
    return [dict create order $order steps $steps gaps $gaps tracks [tracks $gaps]]
}

# Each gap of a row, from the left pseudo cell to the right one, as the two
# cells beside it and the nets that cross it.
proc axtune::place::gaps {order members} {
    variable left_end
    variable right_end
    set row [concat [list $left_end] $order [list $right_end]]
    set gaps {}
    for {set index 0} {$index < [llength $row] - 1} {incr index} {
        set nets [open_nets $members [lrange $row 0 $index]]
        lappend gaps [list [lindex $row $index] [lindex $row $index+1] $nets]
    }
    return $gaps
}

proc axtune::place::tracks {gaps} {
    set most 0
    foreach gap $gaps {
        set most [expr {max($most, [llength [lindex $gap 2]])}]
    }
    return $most
}

# The row as listed, for comparison with the placement.
proc axtune::place::listed {cells left right} {
    set order [lmap cell $cells {lindex $cell 0}]
    set gaps [gaps $order [members $cells $left $right]]
    return [dict create order $order steps {} gaps $gaps tracks [tracks $gaps]]
}

# Refuses a row with a gap that needs more met3 tracks than a bit has.
proc axtune::place::check_tracks {placement} {
    set limit [expr {round([axtune::template::get bit_pitch] / [axtune::template::get met3_pitch])}]
    foreach gap [dict get $placement gaps] {
        lassign $gap before after nets
        if {[llength $nets] > $limit} {
            error "place: the gap between $before and $after needs [llength $nets] met3 tracks ([join $nets {, }]),\
                and a bit has $limit"
        }
    }
}

# ROW

# The cells of one bit left to right as {component master x}, x in um, with
# a tap at both ends and inner taps wherever a cell point would lie farther
# than the tap distance from every tap.
proc axtune::place::row {slice order macros} {
    set reach [axtune::template::get tap_reach]
    set tap [dict get $slice tap]
    set masters [lmap instance $order {dict get $slice instances $instance cell}]
    set before {}
    while 1 {
        set items [list [list tap $tap]]
        foreach instance $order master $masters {
            if {$instance in $before} {
                lappend items [list tap $tap]
            }
            lappend items [list $instance $master]
        }
        lappend items [list tap $tap]
        set row {}
        set x 0.0
        foreach item $items {
            lassign $item component master
            lappend row [list $component $master $x]
            set x [expr {$x + [dict get $macros $master width]}]
        }
        set uncovered [uncovered $row $macros $reach]
        if {$uncovered eq ""} {
            break
        }

        # A tap goes before the cell if it reaches the first uncovered point
        # from there, otherwise after it.
        lassign $uncovered instance point left right
        set index [lsearch -exact $order $instance]
        set at [lsearch -exact -index 0 $row $instance]
        if {$point - $left <= $reach + 1e-9 && [lindex $row $at-1 0] ne "tap"} {
            lappend before $instance
        } elseif {$right - $point <= $reach + 1e-9 && [lindex $row $at+1 0] ne "tap"} {
            lappend before [lindex $order $index+1]
        } else {
            error "place: $instance has a point at [format %.2f [expr {$point - $left}]] um in it that no tap\
                reaches within the tap distance of $reach um"
        }
    }
    set taps 0
    set named {}
    foreach item $row {
        lassign $item component master x
        if {$component eq "tap"} {
            set component tap$taps
            incr taps
        }
        lappend named [list $component $master $x]
    }
    return $named
}

# The width of a row in um.
proc axtune::place::row_width {row macros} {
    set last [lindex $row end]
    return [expr {[lindex $last 2] + [dict get $macros [lindex $last 1] width]}]
}

# The first cell of a row with a point farther than reach from every tap,
# as the cell, that point and the cell's two edges, or nothing.
proc axtune::place::uncovered {row macros reach} {
    set taps {}
    foreach item $row {
        lassign $item component master x
        if {$component eq "tap"} {
            lappend taps [list $x [expr {$x + [dict get $macros $master width]}]]
        }
    }
    foreach item $row {
        lassign $item component master x
        if {$component eq "tap"} {
            continue
        }
        set right [expr {$x + [dict get $macros $master width]}]
        set from_left -1e9
        set from_right 1e9
        foreach span $taps {
            lassign $span tap_left tap_right
            if {$tap_right <= $x + 1e-9} {
                set from_left [expr {max($from_left, $tap_right)}]
            } elseif {$tap_left >= $right - 1e-9} {
                set from_right [expr {min($from_right, $tap_left)}]
            }
        }
        # Points in (from_left + reach, from_right - reach) are out of reach.
        set low [expr {max($x, $from_left + $reach)}]
        set high [expr {min($right, $from_right - $reach)}]
        if {$low < $high - 1e-9} {
            return [list $component $low $x $right]
        }
    }
    return ""
}

# The bus tracks over a pin where its li1 holds a whole mcon, left to right.
proc axtune::place::pin_tracks {macro pin} {
    if {![dict exists $macro pins $pin]} {
        error "place: [dict get $macro name] has no pin $pin in its LEF"
    }
    set pitch [axtune::template::get width_grid]
    set offset [axtune::template::get bus_offset]
    set half [expr {[axtune::template::get contact_size] / 2.0}]
    set tracks {}
    foreach rect [dict get $macro pins $pin] {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 < 2 * $half - 1e-9} {
            continue
        }
        set first [expr {int(ceil(($x0 + $half - $offset) / $pitch - 1e-9))}]
        for {set k $first} {$offset + $k * $pitch + $half <= $x1 + 1e-9} {incr k} {
            lappend tracks [format %.3f [expr {$offset + $k * $pitch}]]
        }
    }
    if {![llength $tracks]} {
        error "place: pin $pin of [dict get $macro name] holds no mcon on a bus track"
    }
    return [lsort -real -unique $tracks]
}

# Each one-wire input runs on one met2 track across the slice, over its pin
# in the leftmost cell of the row that has one.
proc axtune::place::trunks {slice row macros} {
    set trunks [dict create]
    dict for {port attributes} [dict get $slice ports] {
        if {[dict get $attributes direction] ne "input" || [dict exists $attributes width]} {
            continue
        }
        foreach item $row {
            lassign $item component master x
            if {![dict exists $slice instances $component]} {
                continue
            }
            set found ""
            dict for {cell_pin net} [dict get $slice instances $component pins] {
                if {$net eq $port} {
                    set found $cell_pin
                    break
                }
            }
            if {$found ne ""} {
                set track [lindex [pin_tracks [dict get $macros $master] $found] 0]
                dict set trunks $port [list $component $found [format %.3f [expr {$x + $track}]]]
                break
            }
        }
    }
    set seen [dict create]
    dict for {port trunk} $trunks {
        set x [lindex $trunk 2]
        if {[dict exists $seen $x]} {
            error "place: the trunks of [dict get $seen $x] and $port share the met2 track at $x um"
        }
        dict set seen $x $port
    }
    return $trunks
}

# REPORT

proc axtune::place::report_lines {title placement} {
    set lines [list "$title order: [join [dict get $placement order] {, }]"]
    foreach step [dict get $placement steps] {
        lassign $step side cell open finished
        lappend lines "$title step: $cell on the $side, $open open nets, $finished finished"
    }
    foreach gap [dict get $placement gaps] {
        lassign $gap before after nets
        lappend lines "$title gap $before | $after: [llength $nets] met3 tracks ([join $nets {, }])"
    }
    lappend lines "$title tracks: [dict get $placement tracks]"
    return $lines
}
