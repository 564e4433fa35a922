namespace eval axtune::draw {
    namespace path {::tcl::mathfunc ::axtune::template}
}

# All geometry is in Magic database units (5 nm, magscale 1 2). The
# arrangement step gives every position; met1 track k sits at y = 34 + 68 k.

# GEOMETRY

proc axtune::draw::box {layer x1 y1 x2 y2} {
    return [list $layer [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]]
}

# Licon centres along a diffusion strap, as offsets counted from the rail
# side of the row. A strap is of kind supply, spilled or channel. Supply
# straps start at the rail side and stop short of the channel, so that a gate
# pad on the nearest track clears their li1. Channel straps start at the
# channel side and stop short of the li1 rail. The strap of a net on the
# spill track rises over the row like a supply strap but must not meet the
# li1 rail, so it stops short of both.
proc axtune::draw::contact_centres {row width kind} {
    if {$kind ni {supply spilled channel}} {
        error "draw: '$kind' is no kind of diffusion strap"
    }
    set size [u contact_size]
    set pitch [u contact_pitch]
    set side [u diff_enclose_side]
    set clearance [expr {$row eq "up" ? [u pad_clearance_p] : [u pad_clearance_n]}]
    set pad_li_half [expr {$size / 2 + [u li_enclose_end]}]
    set rail_edge [expr {[u li_rail_width] / 2}]
    set outer [expr {$row eq "up" ? [u bit_pitch] - [u pdiff_top] : [u ndiff_bottom]}]
    if {$kind eq "supply"} {
        set first [expr {$side + $size / 2}]
    } else {
        set first [max [expr {$side + $size / 2}] \
            [expr {$rail_edge + [u li_space] + [u li_enclose_end] + $size / 2 - $outer}]]
    }
    if {$kind eq "channel"} {
        set last [expr {$width - $side - $size / 2}]
    } else {
        set reach [expr {[u li_space] + $pad_li_half - $clearance}]
        set last [expr {$width - $reach - $size / 2 - [u li_enclose_end]}]
    }
    set count [expr {$last < $first ? 0 : ($last - $first) / $pitch + 1}]
    if {$count < 1} {
        error "draw: a diffusion of width [expr {$width / 200.0}] holds no contact"
    }
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        if {$kind eq "supply"} {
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
    set contact_half [expr {[u contact_size] / 2}]
    set li_half [expr {[u li_width] / 2}]
    set diffusion_end [expr {$contact_half + [u diff_enclose_side]}]
    set pad_x [expr {$contact_half + [u poly_enclose]}]
    set pad_y [expr {$contact_half + [u poly_enclose_end]}]
    set landing_x [expr {$contact_half + [u met1_enclose_end]}]
    set trunk_half [expr {[u met1_width] / 2}]
    set li_pad_y [expr {$contact_half + [u li_enclose_end]}]
    set height [u bit_pitch]
    set width [dict get $arrangement width]
    set devices [dict get $arrangement devices]
    set gate_position [dict get $arrangement gate_position]
    set routing [dict get $arrangement routing]
    set track_ys [dict get $arrangement track_ys]
    set ports [dict get $arrangement ports]
    set spill_y [expr {[u met1_offset] + [axtune::template::get spill_track] * [u met1_pitch]}]
    set shapes {}
    set labels {}

    # NET TRACK HEIGHTS
    set net_y [dict create]
    dict for {net track} [dict get $routing tracks] {
        dict set net_y $net [lindex $track_ys $track]
    }
    foreach net [dict get $routing spill] {
        dict set net_y $net $spill_y
    }

    # LANDING CLUSTERS
    # Pins of one net whose landings would stand closer than the met1 space
    # share one li1 bridge and one mcon, which sits on the port's track where
    # the cluster holds the port.
    set net_columns [dict create]
    foreach pin [dict get $arrangement pins] {
        dict lappend net_columns [dict get $pin net] [dict get $pin column]
    }
    set clusters [clusters $net_columns [expr {2 * $landing_x + [u met1_space]}]]
    set metal_nets {}
    dict for {net list} $clusters {
        if {[llength $list] > 1} {
            lappend metal_nets $net
        }
    }

    # DIFFUSION AND GATES
    set node_of [dict create]
    foreach node [dict get $arrangement nodes] {
        dict set node_of [list [dict get $node row] [dict get $node path] [dict get $node index]] $node
    }
    set node_split [dict create]
    dict for {key node} $node_of {
        if {[dict get $node end]} {
            continue
        }
        set left [dict get $node left]
        set right [dict get $node right]
        set left_width [dict get $devices $left w]
        set right_width [dict get $devices $right w]
        set left_length [axtune::template::units [dict get $devices $left l]]
        set right_length [axtune::template::units [dict get $devices $right l]]
        # A width step sits just clear of the narrower gate's poly.
        if {$left_width < $right_width} {
            set edge_x [expr {[dict get $gate_position $left] - $left_length / 2 + $left_length}]
            dict set node_split $key [expr {$edge_x + [u diff_step_gap]}]
        } elseif {$left_width > $right_width} {
            set edge_x [expr {[dict get $gate_position $right] - $right_length / 2}]
            dict set node_split $key [expr {$edge_x - [u diff_step_gap]}]
        } elseif {[dict get $node contact] ne ""} {
            dict set node_split $key [dict get $node contact]
        } else {
            dict set node_split $key [expr {([dict get $gate_position $left] + [dict get $gate_position $right]) / 2}]
        }
    }
    set sequence [dict get $arrangement sequence]
    foreach row {up down} {
        set diffusion [expr {$row eq "up" ? "pdiff" : "ndiff"}]
        set fet [expr {$row eq "up" ? "pfethvt" : "nfet"}]
        dict for {index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            set count [llength $edges]
            for {set k 0} {$k < $count} {incr k} {
                set edge [lindex $edges $k]
                set x [dict get $gate_position $edge]
                set length [axtune::template::units [dict get $devices $edge l]]
                set gate_width [axtune::template::units [dict get $devices $edge w]]
                lassign [row_span $row $gate_width] y1 y2
                if {$k == 0} {
                    set x1 [expr {[dict get $node_of [list $row $index 0] contact] - $diffusion_end}]
                } else {
                    set x1 [dict get $node_split [list $row $index $k]]
                }
                if {$k == $count - 1} {
                    set x2 [expr {[dict get $node_of [list $row $index $count] contact] + $diffusion_end}]
                } else {
                    set x2 [dict get $node_split [list $row $index [expr {$k + 1}]]]
                }
                lappend shapes [box $diffusion $x1 $y1 $x2 $y2]
                set gate_left [expr {$x - $length / 2}]
                lappend shapes [box $fet $gate_left $y1 [expr {$gate_left + $length}] $y2]
            }
        }
    }

    # GATE POLY AND PADS
    set pad_columns [dict create]
    set poly_low [expr {[u ndiff_bottom] - [u poly_extension]}]
    set poly_high [expr {[u pdiff_top] + [u poly_extension]}]
    foreach column [dict get $arrangement columns] {
        lassign $column x up_index down_index
        set edges {}
        if {$up_index >= 0} {
            lappend edges [lindex [lindex [dict get $sequence up gates] $up_index] 2]
        }
        if {$down_index >= 0} {
            lappend edges [lindex [lindex [dict get $sequence down gates] $down_index] 2]
        }
        set nets [lsort -unique [lmap edge $edges {dict get $devices $edge gate}]]
        foreach net $nets {
            set y [dict get $net_y $net]
            # Each gate gets a line of its own length from its row to the pad,
            # since the two gates of one net in a column may differ in L.
            foreach edge $edges {
                if {[dict get $devices $edge gate] ne $net} {
                    continue
                }
                set edge_length [axtune::template::units [dict get $devices $edge l]]
                set gate_left [expr {$x - $edge_length / 2}]
                set gate_right [expr {$gate_left + $edge_length}]
                if {[dict get $devices $edge model] eq [axtune::template::get pull_up_model]} {
                    lappend shapes [box poly $gate_left [expr {$y - $pad_y}] $gate_right $poly_high]
                } else {
                    lappend shapes [box poly $gate_left $poly_low $gate_right [expr {$y + $pad_y}]]
                }
            }
            lappend shapes [box poly [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]
            lappend shapes [box polycont [expr {$x - $contact_half}] [expr {$y - $contact_half}] \
                [expr {$x + $contact_half}] [expr {$y + $contact_half}]]
            lappend shapes [box locali [expr {$x - $li_half}] [expr {$y - $li_pad_y}] [expr {$x + $li_half}] [expr {$y + $li_pad_y}]]
            dict lappend pad_columns $net $x
        }
    }

    # POLY BRIDGES
    # Two pads of one net on one track closer than the poly space are joined,
    # since Magic's poly spacing rule holds within a net too.
    set column_xs [lmap column [dict get $arrangement columns] {lindex $column 0}]
    lappend shapes {*}[poly_bridges $pad_columns $net_y $column_xs $pad_x $pad_y]

    # DIFFUSION CONTACTS AND BRANCHES
    foreach node [dict get $arrangement nodes] {
        if {[dict get $node contact] eq ""} {
            continue
        }
        set row [dict get $node row]
        set net [dict get $node net]
        set x [dict get $node contact]
        set node_width [axtune::template::units [dict get $node width]]
        set supply [expr {$net in [supplies]}]
        # A pull-up strap of a spilled net rises to the spill track, and its
        # end towards the channel must clear a gate pad on the top track as a
        # supply strap does. Drawn from the channel side, it came 0.14 um
        # above such a pad in axtune_ebufn_2.
        set kind channel
        if {$supply} {
            set kind supply
        } elseif {$row eq "up" && $net in [dict get $routing spill]} {
            set kind spilled
        }
        set centres [contact_centres $row $node_width $kind]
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
        }
        lappend shapes [box locali [expr {$x - $li_half}] $strap_low [expr {$x + $li_half}] $strap_high]
    }

    # PORT PINS
    dict for {port x} $ports {
        set y [dict get $net_y $port]
        lappend shapes [box locali [expr {$x - $li_half}] [expr {$y - $li_pad_y}] [expr {$x + $li_half}] [expr {$y + $li_pad_y}]]
    }

    # BRIDGES AND LANDINGS
    set landing_columns [dict create]
    dict for {net list} $clusters {
        set y [dict get $net_y $net]
        foreach cluster $list {
            set first [lindex $cluster 0]
            set last [lindex $cluster end]
            if {$last > $first} {
                lappend shapes [box locali [expr {$first - $li_half}] [expr {$y - $li_pad_y}] \
                    [expr {$last + $li_half}] [expr {$y + $li_pad_y}]]
            }
            if {$net ni $metal_nets} {
                continue
            }
            set at $first
            if {[dict exists $ports $net] && [dict get $ports $net] in $cluster} {
                set at [dict get $ports $net]
            }
            lappend shapes {*}[landing $at $y]
            dict lappend landing_columns $net $at
        }
    }

    # TRUNKS
    foreach net $metal_nets {
        set columns [lsort -integer [dict get $landing_columns $net]]
        set y [dict get $net_y $net]
        lappend shapes [box metal1 [expr {[lindex $columns 0] - $landing_x}] [expr {$y - $trunk_half}] \
            [expr {[lindex $columns end] + $landing_x}] [expr {$y + $trunk_half}]]
    }

    # LABELS
    # A label covers li1 only, clear of the mcon, since Magic shrinks a label
    # to the paint of its own layer.
    foreach pin [dict keys [dict get $plan pins]] {
        if {$pin in {VPWR VGND VPB VNB}} {
            continue
        }
        if {![dict exists $ports $pin]} {
            error "draw: pin $pin has no li1 shape on a bus-track position"
        }
        set x [dict get $ports $pin]
        set y [dict get $net_y $pin]
        if {$pin in $metal_nets} {
            set y1 [expr {$y + $contact_half}]
            set y2 [expr {$y + $li_pad_y}]
        } else {
            set y1 [expr {$y - $li_pad_y}]
            set y2 [expr {$y + $li_pad_y}]
        }
        dict set labels $pin [box locali [expr {$x - $li_half}] $y1 [expr {$x + $li_half}] $y2]
    }

    if {[dict exists $arrangement mirror] && [dict get $arrangement mirror]} {
        set shapes [lmap shape $shapes {mirror $shape $width}]
        dict for {net shape} $labels {
            dict set labels $net [mirror $shape $width]
        }
    }
    return [finish $shapes $labels $width logic]
}

# A box reflected about the middle of a cell of the given width.
proc axtune::draw::mirror {shape width} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
}

# Groups each net's pin columns into clusters: neighbours closer than the
# limit share one cluster.
proc axtune::draw::clusters {net_columns limit} {
    set clusters [dict create]
    dict for {net columns} $net_columns {
        set columns [lsort -integer -unique $columns]
        set cluster [list [lindex $columns 0]]
        set list {}
        foreach column [lrange $columns 1 end] {
            if {$column - [lindex $cluster end] < $limit} {
                lappend cluster $column
            } else {
                lappend list $cluster
                set cluster [list $column]
            }
        }
        lappend list $cluster
        dict set clusters $net $list
    }
    return $clusters
}

# Poly between two pads of one net on one track closer than the poly space.
# A gate column between them would be shorted, which is an error.
proc axtune::draw::poly_bridges {pad_columns net_y column_xs pad_x pad_y} {
    set shapes {}
    dict for {net xs} $pad_columns {
        set xs [lsort -integer $xs]
        set y [dict get $net_y $net]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left - 2 * $pad_x >= [u poly_space]} {
                continue
            }
            foreach x $column_xs {
                if {$x > $left && $x < $right} {
                    error "draw: pads of net $net at $left and $right are too close to join across the gate at $x"
                }
            }
            lappend shapes [box poly $left [expr {$y - $pad_y}] $right [expr {$y + $pad_y}]]
        }
    }
    return $shapes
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
    }
    # The implant hints reach one strip past each rail, as in the kit's
    # cells, so that the implant along a rail is of the least width whatever
    # lies on the other side of it.
    set strip [u implant_strip]
    if {$kind in {logic fill}} {
        set hints [dict create \
            NSDM [list 0 [expr {-$strip}] $width $well_edge] \
            PSDM [list 0 $well_edge $width [expr {$height + $strip}]] \
            HVTP [list 0 $well_edge $width $height]]
    } else {
        # A tap takes the implant of its own diffusion, NSDM over the n-well tap
        # and PSDM over the substrate tap. Its hints stay one implant spacing off
        # the well edge, where the opposite hints of the logic cells beside it
        # would meet them corner to corner. Along each rail it keeps the
        # rail's implant of every other cell, so that taps in neighbouring
        # rows never meet corner to corner.
        set hints [dict create \
            NSDM [list 0 [expr {-$strip}] $width $strip \
                0 [expr {$well_edge + [u implant_space]}] $width [expr {$height - $strip}]] \
            PSDM [list 0 $strip $width [expr {$well_edge - [u implant_space]}] \
                0 [expr {$height - $strip}] $width [expr {$height + $strip}]] \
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
    # The tap's grown implant stops where the rail's strip begins.
    set centre [expr {[u implant_strip] + [u implant_growth] + $tap_half}]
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

# FILL

# A fill cell is the frame alone: rails, wells and the hints of a logic cell
# across its whole width, so that the implants and HVTP of its neighbours
# run on through it.
proc axtune::draw::fill {tracks} {
    return [finish {} [dict create] [expr {$tracks * [u site_width]}] fill]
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
    switch -- [dict get $plan kind] {
        tap { magic::property LEFclass {CORE WELLTAP} }
        fill { magic::property LEFclass {CORE SPACER} }
        default { magic::property LEFclass CORE }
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
