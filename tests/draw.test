package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist euler order channel arrange draw} {
    source [file join $here .. axtune $step.tcl]
}
set case_folder [file join $here cases netlist]
set einvn_plan [file join $here .. cells axtune_einvn_1 cell.tcl]

# All lengths below are Magic database units of 5 nm, as the draw step uses.
# From the template: bus tracks at 46 + 92 k, contact 34, contact pitch 68, gate to
# contact 11, poly space 42, diffusion extension 50, step gap 15, diffusion
# past a contact across the row 12, li1 past a contact 16, li1 space 34,
# li1 rail half width 17, pad clearance 55 (n) and 64 (p), pull-down
# diffusion from y = 47, pull-up diffusion to y = 769, cell height 816,
# well edge 408, implant space 76.

proc rule_units {name} {
    return [axtune::template::units [axtune::template::get $name]]
}

proc einvn {} {
    global case_folder
    return [axtune::netlist::read [file join $case_folder einvn.spice]]
}

proc with_width {netlist name width} {
    set devices {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            dict set device w $width
        }
        lappend devices $device
    }
    dict set netlist devices $devices
    return $netlist
}

proc inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer X1 Y1 X2 Y2
    expr {$x1 >= $X1 && $y1 >= $Y1 && $x2 <= $X2 && $y2 <= $Y2}
}

# Shapes that touch or overlap share at least a boundary point.
proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc grow {box amount} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

proc shape_of {layout layer} {
    foreach shape [dict get $layout shapes] {
        if {[lindex $shape 0] eq $layer} {
            return [lrange $shape 1 end]
        }
    }
    error "no $layer shape"
}

# DIFFUSION CONTACTS

# Returns the rule breaks of the licon centres of one strap. The diffusion
# runs from y = 47 up (pull-down) or down from y = 769 (pull-up).
proc contact_problems {row width kind centres} {
    set contact_half [expr {[rule_units contact_size] / 2}]
    set li_end [rule_units li_enclose_end]
    if {$row eq "down"} {
        set low [rule_units ndiff_bottom]
        set high [expr {$low + $width}]
        set pad_centre [expr {$high + [rule_units pad_clearance_n]}]
    } else {
        set high [rule_units pdiff_top]
        set low [expr {$high - $width}]
        set pad_centre [expr {$low - [rule_units pad_clearance_p]}]
    }
    set pad_half [expr {$contact_half + $li_end}]
    set problems {}
    set previous ""
    foreach centre $centres {
        if {$centre - $contact_half - [rule_units diff_enclose_side] < $low ||
            $centre + $contact_half + [rule_units diff_enclose_side] > $high} {
            lappend problems "licon at $centre leaves the diffusion $low..$high"
        }
        if {$previous ne "" && $centre - $previous < [rule_units contact_pitch]} {
            lappend problems "licons at $previous and $centre are closer than the pitch"
        }
        set previous $centre
    }
    set strap_low [expr {[lindex $centres 0] - $contact_half - $li_end}]
    set strap_high [expr {[lindex $centres end] + $contact_half + $li_end}]
    set rail_half [expr {[rule_units li_rail_width] / 2}]
    if {$kind in {supply spilled}} {
        if {$row eq "down" && $strap_high + [rule_units li_space] + $pad_half > $pad_centre} {
            lappend problems "strap top $strap_high is within li_space and half a pad of the pad at $pad_centre"
        }
        if {$row eq "up" && $strap_low - [rule_units li_space] - $pad_half < $pad_centre} {
            lappend problems "strap bottom $strap_low is within li_space and half a pad of the pad at $pad_centre"
        }
    }
    if {$kind in {spilled channel}} {
        if {$row eq "down" && $strap_low - [rule_units li_space] < $rail_half} {
            lappend problems "strap bottom $strap_low is within li_space of the li1 rail"
        }
        if {$row eq "up" && $strap_high + [rule_units li_space] > [rule_units bit_pitch] - $rail_half} {
            lappend problems "strap top $strap_high is within li_space of the li1 rail"
        }
    }
    return $problems
}

# Hand counts, floor((last - first) / 68) + 1 with centres in y:
# Other strap, either row, from the rail side: first centre 17 + 34 + 16 + 17
# = 84 (84 - 47 = 37 into the diffusion, more than 12 + 17 = 29), last
# centre W - 12 - 17 into the diffusion, so count = floor((W - 66) / 68) + 1.
#   W 84: 18 / 68 -> 1, W 130: 64 / 68 -> 1, W 200: 134 / 68 -> 2,
#   W 133: 67 / 68 -> 1, W 134: 68 / 68 -> 2.
# Pull-down supply strap: first centre 12 + 17 = 29 into the diffusion, last
# centre below the pad at W + 55 by 33 + 34 + 16 + 17 = 100, so W - 45 into it
# and count = floor((W - 74) / 68) + 1.
#   W 84: 10 / 68 -> 1, W 130: 56 / 68 -> 1, W 200: 126 / 68 -> 2,
#   W 141: 67 / 68 -> 1, W 142: 68 / 68 -> 2, W 73: -1 -> none.
# Pull-up supply strap: the pad sits W + 64 from the rail-side edge, so the
# last centre is W - 36 into the diffusion and count = floor((W - 65) / 68) + 1.
#   W 84: 19 / 68 -> 1, W 130: 65 / 68 -> 1, W 200: 135 / 68 -> 2,
#   W 132: 67 / 68 -> 1, W 133: 68 / 68 -> 2.
# Pull-up strap of a spilled net: first centre 37 from the rail side as for
# other straps, last centre W - 36 as for supply straps, so count =
# floor((W - 73) / 68) + 1.
#   W 84: 11 / 68 -> 1, W 200: 127 / 68 -> 2, W 140: 67 / 68 -> 1,
#   W 141: 68 / 68 -> 2, W 73: 0 / 68 -> 1, W 72: -1 -> none.
foreach {row kind width count} {
    up   spilled  84 1
    up   spilled 200 2
    up   spilled 140 1
    up   spilled 141 2
    up   spilled  73 1
    down 0  84 1
    down 0 130 1
    down 0 200 2
    down 0 133 1
    down 0 134 2
    up   0  84 1
    up   0 130 1
    up   0 200 2
    up   0 133 1
    up   0 134 2
    down 1  84 1
    down 1 130 1
    down 1 200 2
    down 1 141 1
    down 1 142 2
    up   1  84 1
    up   1 130 1
    up   1 200 2
    up   1 132 1
    up   1 133 2
} {
    set kind [string map {0 channel 1 supply} $kind]
    test draw-contacts-$row-$kind-$width "$count licons on a $kind strap of W $width in the $row row" -body {
        set centres [axtune::draw::contact_centres $row $width $kind]
        list [llength $centres] [contact_problems $row $width $kind $centres]
    } -result [list $count {}]
}

test draw-contacts-down-supply-too-narrow "a pull-down supply strap of W 73 holds no licon" -body {
    axtune::draw::contact_centres down 73 supply
} -returnCodes error -result {draw: a diffusion of width 0.365 holds no contact}

test draw-contacts-down-supply-narrowest "a pull-down supply strap of W 74 holds one licon" -body {
    llength [axtune::draw::contact_centres down 74 supply]
} -result 1

test draw-contacts-up-spilled-too-narrow "a pull-up strap of a spilled net of W 72 holds no licon" -body {
    axtune::draw::contact_centres up 72 spilled
} -returnCodes error -result {draw: a diffusion of width 0.36 holds no contact}

# The sized axtune_ebufn_2 spills up_middle, whose two pull-up contacts sit
# beside gate pads on the top channel track. Their li1 must end as far from
# the channel as a supply strap's, 3 units past the diffusion edge.
test draw-contacts-spilled-net "the straps of a spilled pull-up net stop short of the channel" -body {
    set netlist [axtune::netlist::read [file join $here cases arrange ebufn_sized.spice]]
    set plan [axtune::netlist::read_plan [file join $here .. cells axtune_ebufn_2 cell.tcl]]
    set arrangement [axtune::arrange::layout $netlist $plan]
    dict set arrangement mirror 0
    set layout [axtune::draw::geometry $arrangement $plan]
    set bottoms {}
    foreach node [dict get $arrangement nodes] {
        if {[dict get $node net] ne "up_middle" || [dict get $node contact] eq ""} {
            continue
        }
        set x [dict get $node contact]
        set edge [expr {[rule_units pdiff_top] - [axtune::template::units [dict get $node width]]}]
        foreach shape [dict get $layout shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "locali" && $x1 < $x && $x < $x2 && $y1 < [rule_units pdiff_top] && $y2 > $edge} {
                lappend bottoms [expr {$y1 - $edge}]
            }
        }
    }
    list [dict get $arrangement routing spill] $bottoms
} -result {up_middle {3 3}}

test draw-contacts-unknown-kind "a strap of no known kind is refused" -body {
    axtune::draw::contact_centres up 200 rail
} -returnCodes error -result {draw: 'rail' is no kind of diffusion strap}

# TAP AND MASK HINTS

# Magic grows NSDM and PSDM around the tap diffusions by implant_growth. A
# hint may hold several rectangles, four numbers each.
proc rectangles {hint} {
    set result {}
    foreach {x1 y1 x2 y2} $hint {
        lappend result [list $x1 $y1 $x2 $y2]
    }
    return $result
}

# Shapes that share more than a boundary.
proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc any_overlap {box hint} {
    foreach rectangle [rectangles $hint] {
        if {[overlaps $box $rectangle]} {
            return 1
        }
    }
    return 0
}

proc inside_any {box hint} {
    foreach rectangle [rectangles $hint] {
        if {[inside $box $rectangle]} {
            return 1
        }
    }
    return 0
}

test draw-tap-own-implants "each tap hint of its own diffusion stays an implant space off the well edge" -body {
    set hints [dict get [axtune::draw::tap] hints]
    set nsdm_low [lindex [lsort -integer -index 1 [rectangles [dict get $hints NSDM]]] end 1]
    set psdm_high [lindex [lsort -integer -index 3 [rectangles [dict get $hints PSDM]]] 0 3]
    list [expr {$nsdm_low >= 408 + 76}] [expr {$psdm_high <= 408 - 76}]
} -result {1 1}

test draw-tap-nsdm "the NSDM hint covers the grown n-tap and keeps off the grown p-tap" -body {
    set tap [axtune::draw::tap]
    set nsdm [dict get $tap hints NSDM]
    set n_tap [grow [shape_of $tap nsubdiff] [axtune::template::u implant_growth]]
    set p_tap [grow [shape_of $tap psubdiff] [axtune::template::u implant_growth]]
    list [inside_any $n_tap $nsdm] [any_overlap $p_tap $nsdm]
} -result {1 0}

test draw-tap-psdm "the PSDM hint covers the grown p-tap and keeps off the grown n-tap" -body {
    set tap [axtune::draw::tap]
    set psdm [dict get $tap hints PSDM]
    set p_tap [grow [shape_of $tap psubdiff] [axtune::template::u implant_growth]]
    set n_tap [grow [shape_of $tap nsubdiff] [axtune::template::u implant_growth]]
    list [inside_any $p_tap $psdm] [any_overlap $n_tap $psdm]
} -result {1 0}

# Along each rail every cell has the rail's implant 38 units either side of
# it, 76 in all, the least implant width.
test draw-tap-rail-strips "the tap keeps the rails' implants of the logic cells" -body {
    set tap [dict get [axtune::draw::tap] hints]
    set logic [dict get [axtune::draw::finish {} {} 92 logic] hints]
    list [inside {0 -38 92 38} [lindex [rectangles [dict get $tap NSDM]] 0]] \
        [inside {0 778 92 854} [lindex [rectangles [dict get $tap PSDM]] 1]] \
        [inside {0 -38 92 38} [dict get $logic NSDM]] [inside {0 778 92 854} [dict get $logic PSDM]]
} -result {1 1 1 1}

test draw-tap-full-width "the tap hints span the tap width" -body {
    set tap [axtune::draw::tap]
    set spans {}
    dict for {layer hint} [dict get $tap hints] {
        foreach rectangle [rectangles $hint] {
            lappend spans $layer [lindex $rectangle 0] [lindex $rectangle 2]
        }
    }
    list [dict get $tap width] [dict get $tap kind] [lsort -unique $spans]
} -result {92 tap {0 92 HVTP NSDM PSDM}}

test draw-logic-hints "logic hints split at the well edge across the full width and reach 38 past the rails" -body {
    dict get [axtune::draw::finish {} {} 920 logic] hints
} -result {NSDM {0 -38 920 408} PSDM {0 408 920 854} HVTP {0 408 920 816}}

# EINVN-LIKE LAYOUT

set einvn_layout ""
test draw-einvn-layout "the einvn-like netlist lays out" -body {
    set plan [axtune::netlist::read_plan $einvn_plan]
    set arrangement [axtune::arrange::layout [einvn] $plan]
    set einvn_layout [axtune::draw::geometry $arrangement $plan]
    list [dict get $einvn_layout kind] [expr {[dict get $einvn_layout width] % 92}]
} -result {logic 0}

# The n-well may pass the cell sides by its margin, (168 - 92) / 2 = 38.
test draw-einvn-bounds "every shape lies inside the cell width and -48..864 in y" -body {
    set width [dict get $einvn_layout width]
    set outside {}
    foreach shape [dict get $einvn_layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        set margin [expr {$layer eq "nwell" ? 38 : 0}]
        if {$x1 < -$margin || $x2 > $width + $margin || $y1 < -48 || $y2 > 864} {
            lappend outside $shape
        }
    }
    set outside
} -result {}

test draw-einvn-labels "each signal port has a li1 label on a bus track over li1" -body {
    set plan [axtune::netlist::read_plan $einvn_plan]
    set problems {}
    set li1 {}
    foreach shape [dict get $einvn_layout shapes] {
        if {[lindex $shape 0] eq "locali"} {
            lappend li1 [lrange $shape 1 end]
        }
    }
    dict for {pin attributes} [dict get $plan pins] {
        if {[dict get $attributes direction] ni {input output inout}} {
            continue
        }
        if {![dict exists $einvn_layout labels $pin]} {
            lappend problems "$pin has no label"
            continue
        }
        lassign [dict get $einvn_layout labels $pin] layer x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        if {$layer ne "locali"} {
            lappend problems "$pin is labelled on $layer"
        }
        if {fmod($centre - 46, 92) != 0} {
            lappend problems "$pin is labelled at x $centre, not 46 + 92 k"
        }
        set covered 0
        foreach box $li1 {
            if {[inside [list $x1 $y1 $x2 $y2] $box]} {
                set covered 1
            }
        }
        if {!$covered} {
            lappend problems "$pin label is not over a li1 shape"
        }
    }
    set problems
} -result {}

# A router drops an L1M1 via onto a pin, so the li1 under each label must
# hold a whole mcon of 34 centred on the label's track.
test draw-einvn-pin-mcon "each signal label lies on li1 that holds an mcon centred on its track" -body {
    set plan [axtune::netlist::read_plan $einvn_plan]
    set problems {}
    dict for {pin attributes} [dict get $plan pins] {
        if {[dict get $attributes direction] ni {input output inout}} {
            continue
        }
        lassign [dict get $einvn_layout labels $pin] layer x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        set held 0
        foreach shape [dict get $einvn_layout shapes] {
            lassign $shape shape_layer left bottom right top
            if {$shape_layer eq "locali" && [touches [list $x1 $y1 $x2 $y2] [list $left $bottom $right $top]]
                && $left <= $centre - 17 && $right >= $centre + 17 && $top - $bottom >= 34} {
                set held 1
            }
        }
        if {!$held} {
            lappend problems "$pin has no li1 for an mcon at x $centre"
        }
    }
    set problems
} -result {}

# Each strap must pass its end licons by li_enclose_end (16) in y.
test draw-einvn-licon-enclosure "every diffusion licon lies in li1 that passes both its ends by the rule" -body {
    set li_end [rule_units li_enclose_end]
    set problems {}
    set count 0
    foreach shape [dict get $einvn_layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni {ndiffc pdiffc}} {
            continue
        }
        incr count
        set enclosed 0
        foreach strap [dict get $einvn_layout shapes] {
            if {[lindex $strap 0] eq "locali"
                    && [inside [list $x1 [expr {$y1 - $li_end}] $x2 [expr {$y2 + $li_end}]] [lrange $strap 1 end]]} {
                set enclosed 1
            }
        }
        if {!$enclosed} {
            lappend problems "$layer at $x1 $y1"
        }
    }
    list [expr {$count > 0}] $problems
} -result {1 {}}

test draw-einvn-hints "the layout carries the logic hints across its width" -body {
    set width [dict get $einvn_layout width]
    expr {[dict get $einvn_layout hints] eq [list NSDM [list 0 -38 $width 408] \
        PSDM [list 0 408 $width 854] HVTP [list 0 408 $width 816]]}
} -result 1

# GATE LINES

# The sizing loop may give the two gates of one column different lengths.
# Each transistor must lie under a poly line of its own length that passes
# its diffusion by the poly extension (26) at both ends.
test draw-gate-lines-own-length "each gate has a poly line of its own length past both diffusion edges" -body {
    set plan [axtune::netlist::read_plan $einvn_plan]
    set netlist [axtune::netlist::read [file join $here cases arrange einvn_mixed_lengths.spice]]
    set layout [axtune::draw::geometry [axtune::arrange::layout $netlist $plan] $plan]
    set extension [rule_units poly_extension]
    set problems {}
    set lengths {}
    foreach shape [dict get $layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni {nfet pfethvt}} {
            continue
        }
        lappend lengths [expr {$x2 - $x1}]
        set covered 0
        foreach poly [dict get $layout shapes] {
            lassign $poly poly_layer px1 py1 px2 py2
            if {$poly_layer eq "poly" && $px1 == $x1 && $px2 == $x2
                    && $py1 <= $y1 - $extension && $py2 >= $y2 + $extension} {
                set covered 1
            }
        }
        if {!$covered} {
            lappend problems "$layer at $x1..$x2 has no line of its own length"
        }
    }
    list [lsort -integer $lengths] $problems
} -result {{30 30 30 30 50 70} {}}

# WIDTHS AGAINST THE WELL

# A pull-down diffusion reaches 47 + W and must stay 68 (0.34 um) below the
# well edge at 408, so W 293 (1.465 um) fits and W 294 (1.47 um) does not.
# A pull-up diffusion starts at 769 - W and must stay 36 (0.18 um) above the
# well edge, so W 325 (1.625 um) fits and W 326 (1.63 um) does not.
test draw-well-pull-down-wide "an nfet of W = 1.5 um is refused as reaching the n-well" -body {
    axtune::arrange::layout [with_width [einvn] XMN_A 1.500] [axtune::netlist::read_plan $einvn_plan]
} -returnCodes error -match glob -result {*pull-down width 1.5 reaches the n-well*}

test draw-well-pull-down-past "an nfet of W = 1.47 um is refused as reaching the n-well" -body {
    axtune::arrange::layout [with_width [einvn] XMN_A 1.470] [axtune::netlist::read_plan $einvn_plan]
} -returnCodes error -match glob -result {*pull-down width 1.47 reaches the n-well*}

test draw-well-pull-down-fits "an nfet of W = 1.465 um is not refused for the n-well" -body {
    catch {axtune::arrange::layout [with_width [einvn] XMN_A 1.465] [axtune::netlist::read_plan $einvn_plan]} message
    string match *n-well* $message
} -result 0

test draw-well-pull-up-past "a pfet of W = 1.63 um is refused as leaving the n-well" -body {
    axtune::arrange::layout [with_width [einvn] XMP_A 1.630] [axtune::netlist::read_plan $einvn_plan]
} -returnCodes error -match glob -result {*pull-up width 1.63 leaves the n-well*}

test draw-well-pull-up-fits "a pfet of W = 1.625 um is not refused for the n-well" -body {
    catch {axtune::arrange::layout [with_width [einvn] XMP_A 1.625] [axtune::netlist::read_plan $einvn_plan]} message
    string match *n-well* $message
} -result 0

# CLUSTERS AND POLY BRIDGES
# Landings are 58 wide and met1 needs 28 between them, so pins of one net
# 85 apart share a landing and 86 apart get two. Pads are 54 wide and poly
# needs 42 between them, so pads of one net 95 apart are joined and 96 apart
# are not.

test draw-clusters-just-under "pins 85 apart share a cluster" -body {
    axtune::draw::clusters {A {100 185}} 86
} -result {A {{100 185}}}

test draw-clusters-at-limit "pins 86 apart get two clusters" -body {
    axtune::draw::clusters {A {100 186}} 86
} -result {A {100 186}}

test draw-bridge-just-under "pads of one net 95 apart are joined" -body {
    axtune::draw::poly_bridges {S {100 195}} {S 400} {100 195} 27 27
} -result {{poly 100 373 195 427}}

test draw-bridge-at-limit "pads of one net 96 apart stay apart" -body {
    axtune::draw::poly_bridges {S {196 100}} {S 400} {100 196} 27 27
} -result {}

test draw-bridge-across-gate "a bridge across another gate fails" -body {
    axtune::draw::poly_bridges {S {100 190}} {S 400} {100 145 190} 27 27
} -returnCodes error -result {draw: pads of net S at 100 and 190 are too close to join across the gate at 145}

# FILL

test draw-fill-width "a fill cell is its tracks wide and holds only the frame" -body {
    set fill [axtune::draw::fill 2]
    list [dict get $fill width] [dict get $fill kind] \
        [lsort -unique [lmap shape [dict get $fill shapes] {lindex $shape 0}]]
} -result {184 fill {locali metal1 nwell pwell viali}}

test draw-fill-hints "the fill hints are those of a logic cell, across the whole width" -body {
    dict get [axtune::draw::fill 1] hints
} -result {NSDM {0 -38 92 408} PSDM {0 408 92 854} HVTP {0 408 92 816}}

test draw-fill-ports "a fill cell labels only its rails" -body {
    lsort [dict keys [dict get [axtune::draw::fill 1] labels]]
} -result {VGND VPWR}

# MIRROR

test draw-mirror "a box reflects about the middle of the cell" -body {
    axtune::draw::mirror {poly 10 20 40 50} 460
} -result {poly 420 20 450 50}

cleanupTests
