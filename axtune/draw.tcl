namespace eval axtune::draw {
    namespace path ::tcl::mathfunc
}

# All geometry is in Magic database units (5 nm, magscale 1 2). Half-track k
# sits at x = 46 k; met1 track k at y = 34 + 68 k.

proc axtune::draw::u {name} {
    return [axtune::template::units [axtune::template::get $name]]
}

proc axtune::draw::ceiling_division {numerator denominator} {
    return [expr {($numerator + $denominator - 1) / $denominator}]
}

# Half-tracks from a node contact to the centre of a gate of length L.
proc axtune::draw::node_distance {length} {
    set need [expr {($length + 1) / 2 + [u gate_to_contact] + [u contact_size] / 2}]
    return [ceiling_division $need [u half_track]]
}

# Half-tracks between two gate columns.
proc axtune::draw::gate_distance {length_left length_right} {
    set need [expr {($length_left + 1) / 2 + ($length_right + 1) / 2 + [u poly_space]}]
    return [max 2 [ceiling_division $need [u half_track]]]
}

# Half-tracks between two gates of unequal width on one diffusion. The wider
# gate needs its full width for the diffusion extension, and the step must
# clear the narrower gate's poly.
proc axtune::draw::step_distance {length_left length_right} {
    set need [expr {($length_left + 1) / 2 + [u diff_extension] + [u diff_step_gap] + ($length_right + 1) / 2}]
    return [ceiling_division $need [u half_track]]
}

proc axtune::draw::supplies {} {
    return {VPWR VGND}
}

# ARRANGEMENT

# Lays out a logic cell. Tries every orientation of each sub-cell and every
# end-node offset in a fixed order, and keeps the narrowest arrangement that
# the channel router accepts, then the one with the least offset, then the
# one with fewer tracks, then the first. A gate pad cannot sit beside a contact branch
# that fills the channel, and only an offset end node makes room for it.
proc axtune::draw::layout {netlist plan} {
    set devices [dict create]
    foreach device [dict get $netlist devices] {
        dict set devices [dict get $device name] $device
    }
    lassign [axtune::netlist::graphs [dict get $netlist devices]] up_edges down_edges
    set sides [dict create]
    dict for {pin attributes} [dict get $plan pins] {
        if {[dict get $attributes direction] ni {power ground}} {
            dict set sides $pin [dict get $attributes side]
        }
    }
    set weights [axtune::order::weights [concat $up_edges $down_edges] $sides]
    set rows [dict create]
    foreach row {up down} edges [list $up_edges $down_edges] {
        set paths [axtune::euler::cover $edges]
        set problem [axtune::euler::check $edges $paths]
        if {$problem ne ""} {
            error "draw: cover of the $row network is wrong: $problem"
        }
        dict set rows $row [axtune::order::subcells $paths $weights]
    }
    foreach device [dict get $netlist devices] {
        set width [axtune::template::units [dict get $device w]]
        if {[dict get $device model] eq [axtune::template::get pull_up_model]} {
            if {[u pdiff_top] - $width - [u well_enclose_pdiff] < [u well_edge]} {
                error "draw: pull-up width [expr {$width / 200.0}] leaves the n-well at [dict get $device name]"
            }
        } elseif {[u ndiff_bottom] + $width + [u well_space_ndiff] > [u well_edge]} {
            error "draw: pull-down width [expr {$width / 200.0}] reaches the n-well at [dict get $device name]"
        }
    }
    set up_count [llength [dict get $rows up]]
    set down_count [llength [dict get $rows down]]
    set path_count [expr {$up_count + $down_count}]
    if {$path_count > 6} {
        error "draw: $path_count sub-cells are more than the arrangement search takes"
    }

    set best ""
    set failures {}
    # Each sub-cell has 2 orientations and end offsets of 0 to offsets - 1 half-tracks.
    set offsets [expr {$path_count <= 3 ? 3 : 2}]
    set per_path [expr {2 * $offsets * $offsets}]
    set variants [expr {$per_path ** $path_count}]
    for {set variant 0} {$variant < $variants} {incr variant} {
        set choice [dict create]
        set code $variant
        foreach row {up down} {
            set index 0
            foreach path [dict get $rows $row] {
                set digit [expr {$code % $per_path}]
                set code [expr {$code / $per_path}]
                set flip [expr {$digit % 2}]
                set start_offset [expr {($digit / 2) % $offsets}]
                set end_offset [expr {($digit / 2 / $offsets) % $offsets}]
                dict set choice $row $index [list $flip $start_offset $end_offset]
                incr index
            }
        }
        # A refused arrangement is the next one's chance; any other error is a fault.
        if {[catch {arrange $rows $choice $devices $plan} arrangement options]} {
            if {![regexp {^(channel|draw): } $arrangement]} {
                return -options $options $arrangement
            }
            lappend failures $arrangement
            continue
        }
        # Offsets add drain area, which leaks in sleep, so fewer come before fewer tracks.
        set offset_sum 0
        foreach row {up down} {
            dict for {index entry} [dict get $choice $row] {
                incr offset_sum [expr {[lindex $entry 1] + [lindex $entry 2]}]
            }
        }
        set score [list [dict get $arrangement width] $offset_sum [dict get $arrangement used]]
        if {$best eq "" || [better $score $best_score]} {
            set best $arrangement
            set best_score $score
            dict set best variant $variant
        }
    }
    if {$best eq ""} {
        set reasons [lsort -unique $failures]
        error "draw: no arrangement of [dict get $netlist name] routes: [join [lrange $reasons 0 3] {; }]"
    }
    dict set best weights $weights
    return $best
}

# True when the first score list is smaller, key by key.
proc axtune::draw::better {score best} {
    foreach value $score reference $best {
        if {$value < $reference} {
            return 1
        }
        if {$value > $reference} {
            return 0
        }
    }
    return 0
}

# Places one arrangement: gate columns, nodes, channel pins and tracks.
proc axtune::draw::arrange {rows choice devices plan} {
    set half [u half_track]
    set first_node [axtune::template::get first_node]

    # ORIENT SUB-CELLS
    set sequence [dict create]
    foreach row {up down} {
        set gates {}
        set index 0
        foreach path [dict get $rows $row] {
            lassign [dict get $choice $row $index] flip start_offset end_offset
            if {$flip} {
                set path [lreverse $path]
            }
            set nodes {}
            set edges {}
            foreach {vertex edge} $path {
                lappend nodes $vertex
                if {$edge ne ""} {
                    lappend edges $edge
                }
            }
            dict set sequence $row paths $index [dict create nodes $nodes edges $edges \
                start_offset $start_offset end_offset $end_offset]
            set position 0
            foreach edge $edges {
                lappend gates [list $index $position $edge]
                incr position
            }
            incr index
        }
        dict set sequence $row gates $gates
    }

    # ALIGN GATE COLUMNS
    set nets [dict create up {} down {}]
    foreach row {up down} {
        foreach gate [dict get $sequence $row gates] {
            dict lappend nets $row [dict get $devices [lindex $gate 2] gate]
        }
    }
    set columns [axtune::order::align [dict get $nets up] [dict get $nets down]]

    # PLACE GATE COLUMNS
    set gate_position [dict create]
    set end_position [dict create]
    set last_column -1000
    set last_length 0
    set column_list {}
    foreach column $columns {
        lassign $column up_index down_index
        set bound [expr {$last_column + [gate_distance $last_length [u length_min]]}]
        set column_length 0
        foreach row {up down} gate_index [list $up_index $down_index] {
            if {$gate_index < 0} {
                continue
            }
            lassign [lindex [dict get $sequence $row gates] $gate_index] path_index position edge
            set length [axtune::template::units [dict get $devices $edge l]]
            set column_length [max $column_length $length]
            set bound [max $bound [expr {$last_column + [gate_distance $last_length $length]}]]
            if {$position == 0} {
                if {$path_index == 0} {
                    set start $first_node
                } else {
                    set start [expr {[dict get $end_position $row [expr {$path_index - 1}]] + 3}]
                }
                set offset [dict get $sequence $row paths $path_index start_offset]
                set bound [max $bound [expr {$start + $offset + [node_distance $length]}]]
            } else {
                set previous [lindex [dict get $sequence $row paths $path_index edges] [expr {$position - 1}]]
                set previous_length [axtune::template::units [dict get $devices $previous l]]
                set distance [expr {[node_distance $previous_length] + [node_distance $length]}]
                if {[dict get $devices $previous w] != [dict get $devices $edge w]} {
                    set distance [max $distance [step_distance $previous_length $length]]
                }
                set bound [max $bound [expr {[dict get $gate_position $previous] + $distance}]]
            }
        }
        foreach row {up down} gate_index [list $up_index $down_index] {
            if {$gate_index < 0} {
                continue
            }
            lassign [lindex [dict get $sequence $row gates] $gate_index] path_index position edge
            dict set gate_position $edge $bound
            set edges [dict get $sequence $row paths $path_index edges]
            if {$position == [llength $edges] - 1} {
                set length [axtune::template::units [dict get $devices $edge l]]
                dict set end_position $row $path_index [expr {$bound + [node_distance $length] + \
                    [dict get $sequence $row paths $path_index end_offset]}]
            }
        }
        lappend column_list [list $bound $up_index $down_index]
        set last_column $bound
        set last_length $column_length
    }
    set gate_columns {}
    foreach column $column_list {
        lappend gate_columns [lindex $column 0]
    }

    # NET USE
    set uses [dict create]
    foreach row {up down} {
        dict for {index path} [dict get $sequence $row paths] {
            foreach node [dict get $path nodes] {
                dict incr uses $node
            }
            foreach edge [dict get $path edges] {
                dict incr uses [dict get $devices $edge gate]
            }
        }
    }
    set ports [dict keys [dict get $plan pins]]

    # PLACE NODES
    set nodes {}
    foreach row {up down} {
        dict for {index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            set vertices [dict get $path nodes]
            set count [llength $edges]
            for {set k 0} {$k <= $count} {incr k} {
                set net [lindex $vertices $k]
                if {$k == 0} {
                    set edge [lindex $edges 0]
                    set length [axtune::template::units [dict get $devices $edge l]]
                    set low [expr {[dict get $gate_position $edge] - [node_distance $length] - \
                        [dict get $path start_offset]}]
                    set high $low
                    set widths [list [dict get $devices $edge w]]
                } elseif {$k == $count} {
                    set edge [lindex $edges end]
                    set low [dict get $end_position $row $index]
                    set high $low
                    set widths [list [dict get $devices $edge w]]
                } else {
                    set left [lindex $edges [expr {$k - 1}]]
                    set right [lindex $edges $k]
                    set left_length [axtune::template::units [dict get $devices $left l]]
                    set right_length [axtune::template::units [dict get $devices $right l]]
                    set low [expr {[dict get $gate_position $left] + [node_distance $left_length]}]
                    set high [expr {[dict get $gate_position $right] - [node_distance $right_length]}]
                    set widths [list [dict get $devices $left w] [dict get $devices $right w]]
                }
                set contacted [expr {$net in [supplies] || $net in $ports || [dict get $uses $net] > 1}]
                set contact ""
                if {$contacted} {
                    set contact [contact_position $low $high $gate_columns]
                }
                lappend nodes [dict create row $row path $index net $net low $low high $high \
                    contact $contact width [min {*}$widths] end [expr {$k == 0 || $k == $count}]]
            }
        }
    }

    # CELL WIDTH
    set right 0
    foreach node $nodes {
        set right [max $right [dict get $node high]]
    }

    # CHANNEL PINS
    set pins {}
    set spill_blocked {}
    foreach node $nodes {
        if {[dict get $node contact] eq ""} {
            continue
        }
        set net [dict get $node net]
        set column [dict get $node contact]
        if {[dict get $node row] eq "up"} {
            lappend spill_blocked [list $column $net]
        }
        if {$net in [supplies]} {
            continue
        }
        set side [expr {[dict get $node row] eq "up" ? "top" : "bottom"}]
        lappend pins [dict create net $net column $column side $side kind contact]
    }
    foreach column $column_list {
        lassign $column position up_index down_index
        set up_net ""
        set down_net ""
        if {$up_index >= 0} {
            set up_net [dict get $devices [lindex [lindex [dict get $sequence up gates] $up_index] 2] gate]
        }
        if {$down_index >= 0} {
            set down_net [dict get $devices [lindex [lindex [dict get $sequence down gates] $down_index] 2] gate]
        }
        if {$up_net ne "" && $up_net eq $down_net} {
            lappend pins [dict create net $up_net column $position side both kind gate]
        } else {
            if {$up_net ne ""} {
                lappend pins [dict create net $up_net column $position side top kind gate]
            }
            if {$down_net ne ""} {
                lappend pins [dict create net $down_net column $position side bottom kind gate]
            }
        }
    }
    # A port with no pad or branch on an odd half-track, a met2 bus-track
    # position, gets a li1 pin pad beside one.
    foreach port $ports {
        if {$port in [supplies] || $port in {VPB VNB}} {
            continue
        }
        set columns {}
        foreach pin $pins {
            if {[dict get $pin net] eq $port} {
                lappend columns [dict get $pin column]
            }
        }
        if {![llength $columns]} {
            error "draw: port $port reaches no device"
        }
        set odd 0
        foreach column $columns {
            if {$column % 2} {
                set odd 1
            }
        }
        if {$odd} {
            continue
        }
        set side [dict get $plan pins $port side]
        set columns [lsort -integer $columns]
        if {$side eq "left"} {
            set column [expr {[lindex $columns 0] - 1}]
        } else {
            set column [expr {[lindex $columns end] + 1}]
        }
        set column [max 1 $column]
        lappend pins [dict create net $port column $column side both kind point]
        set right [max $right $column]
    }
    set width_tracks [expr {($right + 2 + 1) / 2}]

    # CHANNEL TRACKS
    set up_width 0
    set down_width 0
    foreach edge [dict keys $gate_position] {
        set width [axtune::template::units [dict get $devices $edge w]]
        if {[dict get $devices $edge model] eq [axtune::template::get pull_up_model]} {
            set up_width [max $up_width $width]
        } else {
            set down_width [max $down_width $width]
        }
    }
    set down_top [expr {[u ndiff_bottom] + $down_width}]
    set up_bottom [expr {[u pdiff_top] - $up_width}]
    # Channel tracks keep the met1 pitch but start at the pull-down row, which
    # gives the channel one more track than the fixed grid would.
    set track_ys {}
    set y [expr {$down_top + [u pad_clearance_n]}]
    while {$y <= $up_bottom - [u pad_clearance_p]} {
        lappend track_ys $y
        incr y [u met1_pitch]
    }
    set routing [axtune::channel::route $pins [llength $track_ys] [dict create spill_blocked $spill_blocked]]
    foreach net [dict get $routing spill] {
        foreach pin $pins {
            if {[dict get $pin net] eq $net && ([dict get $pin kind] ne "contact" || [dict get $pin side] ne "top")} {
                error "draw: spilled net $net has a pin that is not a pull-up contact, which the spill track cannot reach"
            }
        }
    }

    return [dict create width [expr {$width_tracks * 2}] used [dict get $routing used] \
        sequence $sequence devices $devices gate_position $gate_position columns $column_list \
        nodes $nodes pins $pins routing $routing track_ys $track_ys \
        down_top $down_top up_bottom $up_bottom]
}

# The contact of a node that spans several half-tracks goes on the even
# position nearest its middle, off every gate column.
proc axtune::draw::contact_position {low high gate_columns} {
    set best ""
    set middle [expr {($low + $high) / 2.0}]
    for {set position $low} {$position <= $high} {incr position} {
        if {$position in $gate_columns} {
            continue
        }
        set score [list [expr {$position % 2}] [expr {abs($position - $middle)}]]
        if {$best eq "" || [better $score $best_score]} {
            set best $position
            set best_score $score
        }
    }
    if {$best eq ""} {
        error "draw: no contact position between half-tracks $low and $high"
    }
    return $best
}

# GEOMETRY

proc axtune::draw::box {layer x1 y1 x2 y2} {
    return [list $layer [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]]
}

# Licon centres along a diffusion strap, as offsets counted from the rail
# side of the row. Supply straps start at the rail side and stop short of
# the channel, so that a gate pad on the nearest track clears their li1.
# Other straps start at the channel side and stop short of the li1 rail.
proc axtune::draw::contact_centres {row width supply} {
    set size [u contact_size]
    set pitch [u contact_pitch]
    set side [u diff_enclose_side]
    set clearance [expr {$row eq "up" ? [u pad_clearance_p] : [u pad_clearance_n]}]
    set pad_li_half [expr {$size / 2 + [u li_enclose_end]}]
    set rail_edge [expr {[u li_rail_width] / 2}]
    set outer [expr {$row eq "up" ? [u bit_pitch] - [u pdiff_top] : [u ndiff_bottom]}]
    if {$supply} {
        set reach [expr {[u li_space] + $pad_li_half - $clearance}]
        set first [expr {$side + $size / 2}]
        set last [expr {$width - $reach - $size / 2 - [u li_enclose_end]}]
    } else {
        set last [expr {$width - $side - $size / 2}]
        set first [max [expr {$side + $size / 2}] \
            [expr {$rail_edge + [u li_space] + [u li_enclose_end] + $size / 2 - $outer}]]
    }
    set count [expr {$last < $first ? 0 : ($last - $first) / $pitch + 1}]
    if {$count < 1} {
        error "draw: a diffusion of width [expr {$width / 200.0}] holds no contact"
    }
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        if {$supply} {
            lappend offsets [expr {$first + $i * $pitch}]
        } else {
            lappend offsets [expr {$last - $i * $pitch}]
        }
    }
    set centres {}
    foreach offset $offsets {
        if {$row eq "down"} {
            lappend centres [expr {[u ndiff_bottom] + $offset}]
        } else {
            lappend centres [expr {[u pdiff_top] - $offset}]
        }
    }
    return [lsort -integer $centres]
}

proc axtune::draw::row_span {row width} {
    if {$row eq "down"} {
        return [list [u ndiff_bottom] [expr {[u ndiff_bottom] + $width}]]
    }
    return [list [expr {[u pdiff_top] - $width}] [u pdiff_top]]
}

proc axtune::draw::geometry {arrangement plan} {
    set half [u half_track]
    set contact_half [expr {[u contact_size] / 2}]
    set li_half [expr {[u li_width] / 2}]
    set diffusion_end [expr {$contact_half + [u diff_enclose_side]}]
    set pad_x [expr {$contact_half + [u poly_enclose]}]
    set pad_y [expr {$contact_half + [u poly_enclose_end]}]
    set landing_x [expr {$contact_half + [u met1_enclose_end]}]
    set trunk_half [expr {[u met1_width] / 2}]
    set li_pad_y [expr {$contact_half + [u li_enclose_end]}]
    set height [u bit_pitch]
    set width [expr {[dict get $arrangement width] * $half}]
    set devices [dict get $arrangement devices]
    set gate_position [dict get $arrangement gate_position]
    set routing [dict get $arrangement routing]
    set track_ys [dict get $arrangement track_ys]
    set spill_y [expr {[u met1_offset] + [axtune::template::get spill_track] * [u met1_pitch]}]
    set shapes {}
    set labels {}
    set landings {}

    # Net track heights
    set net_y [dict create]
    dict for {net track} [dict get $routing tracks] {
        dict set net_y $net [lindex $track_ys $track]
    }
    foreach net [dict get $routing spill] {
        dict set net_y $net $spill_y
    }
    set net_columns [dict create]
    foreach pin [dict get $arrangement pins] {
        dict lappend net_columns [dict get $pin net] [dict get $pin column]
    }
    set metal_nets {}
    dict for {net columns} $net_columns {
        if {[llength [lsort -unique $columns]] > 1} {
            lappend metal_nets $net
        }
    }

    # DIFFUSION AND GATES
    set sequence [dict get $arrangement sequence]
    set node_split [dict create]
    foreach node [dict get $arrangement nodes] {
        set key [list [dict get $node row] [dict get $node path] [dict get $node low]]
        if {[dict get $node contact] ne ""} {
            dict set node_split $key [expr {[dict get $node contact] * $half}]
        } else {
            dict set node_split $key [expr {([dict get $node low] + [dict get $node high]) * $half / 2}]
        }
    }
    # A width step sits just clear of the narrower gate's poly.
    foreach row {up down} {
        dict for {index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            for {set k 1} {$k < [llength $edges]} {incr k} {
                set left [lindex $edges [expr {$k - 1}]]
                set right [lindex $edges $k]
                set left_width [dict get $devices $left w]
                set right_width [dict get $devices $right w]
                if {$left_width == $right_width} {
                    continue
                }
                set node [node_at $arrangement $row $index $k]
                set key [list $row $index [dict get $node low]]
                if {$left_width < $right_width} {
                    set left_length [axtune::template::units [dict get $devices $left l]]
                    set edge_x [expr {[dict get $gate_position $left] * $half - $left_length / 2 + $left_length}]
                    dict set node_split $key [expr {$edge_x + [u diff_step_gap]}]
                } else {
                    set edge_x [expr {[dict get $gate_position $right] * $half - [axtune::template::units [dict get $devices $right l]] / 2}]
                    dict set node_split $key [expr {$edge_x - [u diff_step_gap]}]
                }
            }
        }
    }
    foreach row {up down} {
        set diffusion [expr {$row eq "up" ? "pdiff" : "ndiff"}]
        set fet [expr {$row eq "up" ? "pfethvt" : "nfet"}]
        dict for {index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            set count [llength $edges]
            for {set k 0} {$k < $count} {incr k} {
                set edge [lindex $edges $k]
                set x [expr {[dict get $gate_position $edge] * $half}]
                set length [axtune::template::units [dict get $devices $edge l]]
                set gate_width [axtune::template::units [dict get $devices $edge w]]
                lassign [row_span $row $gate_width] y1 y2
                set left_node [node_at $arrangement $row $index $k]
                set right_node [node_at $arrangement $row $index [expr {$k + 1}]]
                if {$k == 0} {
                    set x1 [expr {[dict get $left_node low] * $half - $diffusion_end}]
                } else {
                    set x1 [dict get $node_split [list $row $index [dict get $left_node low]]]
                }
                if {$k == $count - 1} {
                    set x2 [expr {[dict get $right_node high] * $half + $diffusion_end}]
                } else {
                    set x2 [dict get $node_split [list $row $index [dict get $right_node low]]]
                }
                lappend shapes [box $diffusion $x1 $y1 $x2 $y2]
                set gate_left [expr {$x - $length / 2}]
                lappend shapes [box $fet $gate_left $y1 [expr {$gate_left + $length}] $y2]
            }
        }
    }

    # GATE POLY AND PADS
    set poly_low [expr {[u ndiff_bottom] - [u poly_extension]}]
    set poly_high [expr {[u pdiff_top] + [u poly_extension]}]
    foreach column [dict get $arrangement columns] {
        lassign $column position up_index down_index
        set x [expr {$position * $half}]
        set edges {}
        if {$up_index >= 0} {
            lappend edges [lindex [lindex [dict get $sequence up gates] $up_index] 2]
        }
        if {$down_index >= 0} {
            lappend edges [lindex [lindex [dict get $sequence down gates] $down_index] 2]
        }
        set length 0
        set nets {}
        foreach edge $edges {
            set length [max $length [axtune::template::units [dict get $devices $edge l]]]
            lappend nets [dict get $devices $edge gate]
        }
        set nets [lsort -unique $nets]
        foreach net $nets {
            set y [dict get $net_y $net]
            set top [expr {$y + $pad_y}]
            set bottom [expr {$y - $pad_y}]
            foreach edge $edges {
                if {[dict get $devices $edge gate] ne $net} {
                    continue
                }
                set edge_length [axtune::template::units [dict get $devices $edge l]]
                if {[dict get $devices $edge model] eq [axtune::template::get pull_up_model]} {
                    set top $poly_high
                } else {
                    set bottom $poly_low
                }
                set gate_left [expr {$x - $edge_length / 2}]
                set gate_right [expr {$gate_left + $edge_length}]
            }
            lappend shapes [box poly $gate_left $bottom $gate_right $top]
            lappend shapes [box poly [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]
            lappend shapes [box polycont [expr {$x - $contact_half}] [expr {$y - $contact_half}] \
                [expr {$x + $contact_half}] [expr {$y + $contact_half}]]
            lappend shapes [box locali [expr {$x - $li_half}] [expr {$y - $li_pad_y}] [expr {$x + $li_half}] [expr {$y + $li_pad_y}]]
            if {$net in $metal_nets} {
                lappend landings [list $net $position]
            }
        }
    }

    # DIFFUSION CONTACTS AND BRANCHES
    foreach node [dict get $arrangement nodes] {
        if {[dict get $node contact] eq ""} {
            continue
        }
        set row [dict get $node row]
        set net [dict get $node net]
        set x [expr {[dict get $node contact] * $half}]
        set node_width [axtune::template::units [dict get $node width]]
        set supply [expr {$net in [supplies]}]
        set centres [contact_centres $row $node_width $supply]
        set contact_layer [expr {$row eq "up" ? "pdiffc" : "ndiffc"}]
        foreach centre $centres {
            lappend shapes [box $contact_layer [expr {$x - $contact_half}] [expr {$centre - $contact_half}] \
                [expr {$x + $contact_half}] [expr {$centre + $contact_half}]]
        }
        set strap_low [expr {[lindex $centres 0] - $contact_half - [u li_enclose_end]}]
        set strap_high [expr {[lindex $centres end] + $contact_half + [u li_enclose_end]}]
        if {$supply} {
            if {$row eq "down"} {
                set strap_low 0
            } else {
                set strap_high $height
            }
        } else {
            set y [dict get $net_y $net]
            if {$row eq "up"} {
                set strap_low [min $strap_low [expr {$y - $contact_half}]]
                if {$y > $strap_high} {
                    set strap_high [expr {$y + $contact_half}]
                }
            } else {
                set strap_high [max $strap_high [expr {$y + $contact_half}]]
            }
            if {$net in $metal_nets} {
                lappend landings [list $net [dict get $node contact]]
            }
        }
        lappend shapes [box locali [expr {$x - $li_half}] $strap_low [expr {$x + $li_half}] $strap_high]
    }

    # POINT PINS
    foreach pin [dict get $arrangement pins] {
        if {[dict get $pin kind] ne "point"} {
            continue
        }
        set x [expr {[dict get $pin column] * $half}]
        set y [dict get $net_y [dict get $pin net]]
        lappend shapes [box locali [expr {$x - $li_half}] [expr {$y - $li_pad_y}] [expr {$x + $li_half}] [expr {$y + $li_pad_y}]]
        lappend landings [list [dict get $pin net] [dict get $pin column]]
    }

    # LANDINGS
    # Pins of one net on neighbouring half-tracks are too close for two mcons
    # or two li1 shapes, so they share one li1 bridge and one mcon.
    set by_net [dict create]
    foreach entry $landings {
        lassign $entry net column
        dict lappend by_net $net $column
    }
    dict for {net columns} $by_net {
        set columns [lsort -integer -unique $columns]
        set y [dict get $net_y $net]
        set cluster [list [lindex $columns 0]]
        foreach column [concat [lrange $columns 1 end] {{}}] {
            if {$column ne "" && $column == [lindex $cluster end] + 1} {
                lappend cluster $column
                continue
            }
            set first [lindex $cluster 0]
            set last [lindex $cluster end]
            if {$last > $first} {
                lappend shapes [box locali [expr {$first * $half - $li_half}] [expr {$y - $li_pad_y}] \
                    [expr {$last * $half + $li_half}] [expr {$y + $li_pad_y}]]
            }
            lappend shapes {*}[landing [expr {$first * $half}] $y]
            set cluster [list $column]
        }
    }

    # TRUNKS
    foreach net $metal_nets {
        set columns [lsort -integer [dict get $net_columns $net]]
        set y [dict get $net_y $net]
        lappend shapes [box metal1 [expr {[lindex $columns 0] * $half - $landing_x}] [expr {$y - $trunk_half}] \
            [expr {[lindex $columns end] * $half + $landing_x}] [expr {$y + $trunk_half}]]
    }

    # PINS
    # A label covers li1 only, clear of the mcon, since Magic shrinks a label
    # to the paint of its own layer. A contact branch takes the label on the
    # stretch beyond its landing, a pad on its half away from the channel centre.
    foreach pin [dict get $arrangement pins] {
        set net [dict get $pin net]
        if {![dict exists $plan pins $net] || [dict exists $labels $net]} {
            continue
        }
        set column [dict get $pin column]
        if {$column % 2 == 0} {
            continue
        }
        set x [expr {$column * $half}]
        set y [dict get $net_y $net]
        if {[dict get $pin kind] eq "contact"} {
            if {[dict get $pin side] eq "top"} {
                set y1 [expr {$y + $contact_half}]
                set y2 [expr {$y1 + 2 * $li_pad_y}]
            } else {
                set y2 [expr {$y - $contact_half}]
                set y1 [expr {$y2 - 2 * $li_pad_y}]
            }
        } elseif {$net in $metal_nets} {
            set y1 [expr {$y + $contact_half}]
            set y2 [expr {$y + $li_pad_y}]
        } else {
            set y1 [expr {$y - $li_pad_y}]
            set y2 [expr {$y + $li_pad_y}]
        }
        dict set labels $net [box locali [expr {$x - $li_half}] $y1 [expr {$x + $li_half}] $y2]
    }
    foreach pin [dict keys [dict get $plan pins]] {
        if {$pin in {VPWR VGND VPB VNB}} {
            continue
        }
        if {![dict exists $labels $pin]} {
            error "draw: pin $pin has no li1 shape on a bus-track position"
        }
    }

    return [finish $shapes $labels $width logic]
}

proc axtune::draw::node_at {arrangement row path index} {
    set count 0
    foreach node [dict get $arrangement nodes] {
        if {[dict get $node row] eq $row && [dict get $node path] == $path} {
            if {$count == $index} {
                return $node
            }
            incr count
        }
    }
    error "draw: no node $index in $row path $path"
}

proc axtune::draw::landing {x y} {
    set contact_half [expr {[u contact_size] / 2}]
    set landing_x [expr {$contact_half + [u met1_enclose_end]}]
    set landing_y [expr {$contact_half + [u met1_enclose]}]
    return [list \
        [box viali [expr {$x - $contact_half}] [expr {$y - $contact_half}] [expr {$x + $contact_half}] [expr {$y + $contact_half}]] \
        [box metal1 [expr {$x - $landing_x}] [expr {$y - $landing_y}] [expr {$x + $landing_x}] [expr {$y + $landing_y}]]]
}

# Rails, wells and the cell frame, common to every cell.
proc axtune::draw::finish {shapes labels width kind} {
    set height [u bit_pitch]
    set rail_half [expr {[u rail_width] / 2}]
    set well_edge [u well_edge]
    set well_margin [expr {([axtune::template::units 0.84] - [u site_width]) / 2}]
    set li_rail_half [expr {[u li_rail_width] / 2}]
    set contact_half [expr {[u contact_size] / 2}]
    lappend shapes [box metal1 0 [expr {-$rail_half}] $width $rail_half]
    lappend shapes [box metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
    # Rail contacts sit on every bus-track position in every cell, so that the
    # contacts of a flipped row above or below land on the same places.
    foreach y [list 0 $height] {
        lappend shapes [box locali 0 [expr {$y - $li_rail_half}] $width [expr {$y + $li_rail_half}]]
        for {set x [u bus_offset]} {$x < $width} {incr x [u width_grid]} {
            lappend shapes [box viali [expr {$x - $contact_half}] [expr {$y - $contact_half}] \
                [expr {$x + $contact_half}] [expr {$y + $contact_half}]]
        }
    }
    lappend shapes [box nwell [expr {-$well_margin}] $well_edge [expr {$width + $well_margin}] [u well_top]]
    lappend shapes [box pwell 0 0 $width $well_edge]
    dict set labels VGND [box metal1 0 [expr {-$rail_half}] $width $rail_half]
    dict set labels VPWR [box metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
    if {$kind eq "logic"} {
        dict set labels VPB [box nwell [expr {$width / 2 - $contact_half}] [expr {$height - $contact_half}] \
            [expr {$width / 2 + $contact_half}] [expr {$height + $contact_half}]]
        dict set labels VNB [box pwell [expr {$width / 2 - $contact_half}] [expr {$contact_half}] \
            [expr {$width / 2 + $contact_half}] [expr {3 * $contact_half}]]
        set hints [dict create \
            NSDM [list 0 0 $width $well_edge] \
            PSDM [list 0 $well_edge $width $height] \
            HVTP [list 0 $well_edge $width $height]]
    } else {
        # A tap takes the implant of its own diffusion, NSDM over the n-well tap
        # and PSDM over the substrate tap. Its hints stay one implant spacing off
        # the well edge, where the opposite hints of the logic cells beside it
        # would meet them corner to corner.
        set hints [dict create \
            NSDM [list 0 [expr {$well_edge + [u implant_space]}] $width $height] \
            PSDM [list 0 0 $width [expr {$well_edge - [u implant_space]}]] \
            HVTP [list 0 $well_edge $width $height]]
    }
    return [dict create width $width height $height shapes $shapes labels $labels hints $hints kind $kind]
}

# TAP

proc axtune::draw::tap {} {
    set width [u site_width]
    set height [u bit_pitch]
    set x [expr {$width / 2}]
    set contact_half [expr {[u contact_size] / 2}]
    set tap_half [expr {[u tap_length] / 2}]
    set li_half [expr {[u li_width] / 2}]
    set shapes {}
    set centre [expr {[u ndiff_bottom] + $tap_half}]
    foreach {diffusion contact centre rail_y} [list \
        psubdiff psubdiffcont $centre 0 \
        nsubdiff nsubdiffcont [expr {$height - $centre}] $height] {
        lappend shapes [box $diffusion [expr {$x - $contact_half}] [expr {$centre - $tap_half}] [expr {$x + $contact_half}] [expr {$centre + $tap_half}]]
        lappend shapes [box $contact [expr {$x - $contact_half}] [expr {$centre - $contact_half}] [expr {$x + $contact_half}] [expr {$centre + $contact_half}]]
        lappend shapes [box locali [expr {$x - $li_half}] $rail_y [expr {$x + $li_half}] \
            [expr {$centre + ($centre > $rail_y ? 1 : -1) * ($contact_half + [u li_enclose_end])}]]
    }
    return [finish $shapes [dict create] $width tap]
}

# PLAN FILE

proc axtune::draw::write_plan {path layout name ports plan} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [list name $name]
    puts $channel [list width [dict get $layout width]]
    puts $channel [list height [dict get $layout height]]
    puts $channel [list kind [dict get $layout kind]]
    puts $channel [list ports $ports]
    set directions [dict create]
    dict for {pin attributes} [dict get $plan pins] {
        dict set directions $pin [dict get $attributes direction]
    }
    puts $channel [list directions $directions]
    puts $channel [list hints [dict get $layout hints]]
    puts $channel [list labels [dict get $layout labels]]
    puts $channel [list shapes [dict get $layout shapes]]
    close $channel
}

# MAGIC

# Paints a plan in the open Magic cell and saves it. Runs inside Magic.
proc axtune::draw::paint {plan_path out_path} {
    set channel [open $plan_path r]
    set plan [read $channel]
    close $channel
    set name [dict get $plan name]
    set width [dict get $plan width]
    set height [dict get $plan height]
    magic::units internal
    magic::snap internal
    magic::load $name -silent
    magic::box values 0 0 0 0
    set order {nwell pwell ndiff pdiff psubdiff nsubdiff poly nfet pfethvt ndiffc pdiffc psubdiffcont nsubdiffcont polycont locali viali metal1}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ni $order} {
            error "draw: unknown layer [lindex $shape 0]"
        }
    }
    foreach layer $order {
        foreach shape [dict get $plan shapes] {
            lassign $shape shape_layer x1 y1 x2 y2
            if {$shape_layer ne $layer} {
                continue
            }
            magic::box values $x1 $y1 $x2 $y2
            magic::paint $layer
        }
    }
    set index 0
    set directions [dict get $plan directions]
    foreach port [dict get $plan ports] {
        incr index
        if {![dict exists $plan labels $port]} {
            error "draw: port $port has no label shape"
        }
        lassign [dict get $plan labels $port] layer x1 y1 x2 y2
        magic::box values $x1 $y1 $x2 $y2
        magic::label $port FreeSans 0.1 0 0 0 c $layer
        magic::port $port make $index
        switch -- [dict get $directions $port] {
            input { set class input; set use signal }
            output { set class output; set use signal }
            inout { set class bidirectional; set use signal }
            power { set class bidirectional; set use power }
            ground { set class bidirectional; set use ground }
        }
        magic::port $port class $class
        magic::port $port use $use
    }
    dict for {layer rectangle} [dict get $plan hints] {
        magic::property MASKHINTS_$layer {*}$rectangle
    }
    magic::property FIXED_BBOX [join [list 0 0 $width $height]]
    magic::property LEFsite [axtune::template::get site_name]
    magic::property LEFsymmetry {X Y}
    magic::property GENERATOR "axtune draw step from cells/$name, do not edit"
    if {[dict get $plan kind] eq "tap"} {
        magic::property LEFclass {CORE WELLTAP}
    } else {
        magic::property LEFclass CORE
    }
    # Magic names the cell after the path it is saved to, so save from its folder.
    file mkdir [file dirname $out_path]
    set here [pwd]
    cd [file dirname $out_path]
    magic::save [file rootname [file tail $out_path]]
    cd $here
    set_timestamp $out_path
}

# Magic stamps the save time into the file. A fixed stamp makes a rebuild
# from the same schematic give the same file.
proc axtune::draw::set_timestamp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^timestamp [0-9]+$} $text "timestamp [axtune::template::get timestamp]" text]} {
        error "draw: $path has no timestamp line"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
