set_thread_count 1
source [file join [file dirname [info script]] landing.tcl]

proc fail {message} {
    puts "slice route: $message"
    puts "SLICE ROUTE FAIL"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The slices of the die, left to right, each as a dict of its left and right
# x and its rows from the bottom up. The rows of one slice share their x
# extent, and the slices lie side by side, so the extents tell them apart.
proc slices {block} {
    set extents [dict create]
    foreach row [$block getRows] {
        set box [$row getBBox]
        dict lappend extents [list [$box xMin] [$box xMax]] [list [$box yMin] $row]
    }
    set slices {}
    set right ""
    foreach extent [lsort -integer -index 0 [dict keys $extents]] {
        lassign $extent x0 x1
        if {$right ne "" && $x0 < $right} {
            fail "rows from [expr {$x0 / 1000.0}] um overlap a slice that ends at [expr {$right / 1000.0}] um"
        }
        set right $x1
        set rows [lmap entry [lsort -integer -index 0 [dict get $extents $extent]] {lindex $entry 1}]
        lappend slices [dict create left $x0 right $x1 rows $rows]
    }
    if {![llength $slices]} {
        fail "the die has no rows"
    }
    return $slices
}

# The slice that holds x, or nothing.
proc slice_at {slices x} {
    foreach slice $slices {
        if {[dict get $slice left] <= $x && $x < [dict get $slice right]} {
            return $slice
        }
    }
    return ""
}

# The bit of an instance in its slice: the index of the row at its origin.
proc bit_of {slices instance} {
    lassign [$instance getLocation] x y
    set slice [slice_at $slices $x]
    if {$slice ne ""} {
        set bit 0
        foreach row [dict get $slice rows] {
            lassign [$row getOrigin] row_x row_y
            if {$row_y == $y} {
                return [list $slice $bit]
            }
            incr bit
        }
    }
    fail "[$instance getName] is in no row"
}

# The centre x of each column of taps of a slice, left to right, in
# database units. A column has a tap in every row of the slice.
proc tap_columns {block slice} {
    set rows [llength [dict get $slice rows]]
    set counts [dict create]
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getType] eq "CORE_WELLTAP"} {
            set box [$instance getBBox]
            set x [expr {([$box xMin] + [$box xMax]) / 2}]
            if {[dict get $slice left] <= $x && $x < [dict get $slice right]} {
                dict incr counts $x
            }
        }
    }
    set columns {}
    foreach x [lsort -integer [dict keys $counts]] {
        if {[dict get $counts $x] == $rows} {
            lappend columns $x
        }
    }
    if {[llength $columns] < 2} {
        fail "the slice from [expr {[dict get $slice left] / 1000.0}] um has [llength $columns] full tap columns,\
            where the straps need one at each end"
    }
    return $columns
}

# A met2 strap of one supply over a tap column of a slice, from the slice's
# bottom edge to its top, with a via1 on each of its rails. Each strap is a
# pin of the block's one terminal of that supply.
proc strap {block technology_db name type x slice odd} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        fail "no net $name"
    }
    $net setSpecial
    $net setSigType $type
    set layer [$technology_db findLayer met2]
    set via [$technology_db findVia M1M2_PR]
    if {$layer eq "NULL" || $via eq "NULL"} {
        fail "the technology LEF has no met2 or no via M1M2_PR"
    }
    set rows [dict get $slice rows]
    set bottom [[[lindex $rows 0] getBBox] yMin]
    set top [[[lindex $rows end] getBBox] yMax]
    set half [expr {[ord::microns_to_dbu 0.26] / 2}]
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire $layer [expr {$x - $half}] $bottom [expr {$x + $half}] $top STRIPE
    set height [[[lindex $rows 0] getSite] getHeight]
    for {set rail [expr {$odd ? 1 : 0}]} {$rail <= [llength $rows]} {incr rail 2} {
        odb::dbSBox_create $wire $via $x [expr {$bottom + $rail * $height}] STRIPE
    }
    set terminal [$block findBTerm $name]
    if {$terminal eq "NULL"} {
        set terminal [odb::dbBTerm_create $net $name]
        $terminal setSigType $type
        $terminal setIoType INOUT
    }
    set pin [odb::dbBPin_create $terminal]
    $pin setPlacementStatus FIRM
    odb::dbBox_create $pin $layer [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# The boxes of an instance pin on one layer in the block's coordinates. A
# flipped (FS) instance's origin is the lower left of its flipped box.
proc pin_boxes {instance mterm {layer_name li1}} {
    set layer [[ord::get_db_tech] findLayer $layer_name]
    lassign [$instance getLocation] origin_x origin_y
    set height [[$instance getMaster] getHeight]
    set flipped [expr {[$instance getOrient] eq "MX"}]
    set boxes {}
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[$box getTechLayer] ne $layer} {
                continue
            }
            set x0 [expr {$origin_x + [$box xMin]}]
            set x1 [expr {$origin_x + [$box xMax]}]
            if {$flipped} {
                set y0 [expr {$origin_y + $height - [$box yMax]}]
                set y1 [expr {$origin_y + $height - [$box yMin]}]
            } else {
                set y0 [expr {$origin_y + [$box yMin]}]
                set y1 [expr {$origin_y + [$box yMax]}]
            }
            lappend boxes [list $x0 $y0 $x1 $y1]
        }
    }
    return $boxes
}

# The centre of a 0.17 um mcon that the pin's li1 holds on the bus track at
# x, or nothing.
proc landing {boxes x} {
    set half [ord::microns_to_dbu 0.085]
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 <= $x - $half && $x + $half <= $x1 && $y1 - $y0 >= 2 * $half} {
            return [list $x [expr {($y0 + $y1) / 2 / 5 * 5}]]
        }
    }
    return ""
}

# The leftmost bus track where the pin's li1 holds an mcon.
proc first_landing {boxes} {
    set pitch [ord::microns_to_dbu 0.46]
    set offset [ord::microns_to_dbu 0.23]
    set best ""
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        for {set x [expr {$offset + (($x0 - $offset) / $pitch) * $pitch}]} {$x <= $x1} {incr x $pitch} {
            set point [landing [list $box] $x]
            if {$point ne "" && ($best eq "" || [lindex $point 0] < [lindex $best 0])} {
                set best $point
            }
        }
    }
    return $best
}

# The met3 track of a branch in the bit from bottom, nearest the pin at py,
# where the branch from x0 to x1 keeps the met3 spacing from the end pins
# and the other branches on that track. Each branch taken is kept in
# ::occupied.
proc branch_track {bit bottom height py x0 x1} {
    set pitch [ord::microns_to_dbu 0.68]
    set offset [ord::microns_to_dbu 0.34]
    set space [ord::microns_to_dbu 0.3]
    set tracks {}
    for {set track 0} {$track * $pitch < $height} {incr track} {
        set y [expr {$bottom + $offset + $track * $pitch}]
        lappend tracks [list [expr {abs($y - $py)}] $y]
    }
    foreach candidate [lsort -integer -index 0 $tracks] {
        set y [lindex $candidate 1]
        set free 1
        foreach span [expr {[dict exists $::occupied $y] ? [dict get $::occupied $y] : {}}] {
            lassign $span left right
            if {$x0 < $right + $space && $left < $x1 + $space} {
                set free 0
                break
            }
        }
        if {$free} {
            dict lappend ::occupied $y [list $x0 $x1]
            return $y
        }
    }
    fail "no met3 track in bit $bit is free for a branch from [expr {$x0 / 1000.0}] to [expr {$x1 / 1000.0}] um"
}

# A via1 and an mcon on the pin at px py, with met1 in any notch that the
# via1's met1 leaves beside another met1 box of the pin.
proc drop_vias {wire vias instance mterm px py} {
    array set via $vias
    set met1 [[ord::get_db_tech] findLayer met1]
    odb::dbSBox_create $wire $via(L1M1_PR) $px $py STRIPE
    odb::dbSBox_create $wire $via(M1M2_PR) $px $py STRIPE
    foreach box [$via(M1M2_PR) getBoxes] {
        if {[$box getTechLayer] eq $met1} {
            set pad [list [expr {$px + [$box xMin]}] [expr {$py + [$box yMin]}] \
                [expr {$px + [$box xMax]}] [expr {$py + [$box yMax]}]]
        }
    }
    foreach fill [notch_fills $pad [pin_boxes $instance $mterm met1] [ord::microns_to_dbu 0.14]] {
        if {[odb::dbSBox_create $wire $met1 {*}$fill STRIPE] eq "NULL"} {
            fail "OpenROAD refused the met1 fill $fill beside [$instance getName]/[$mterm getName]"
        }
    }
}

# A one-wire input shared by every bit: its met2 pin along the slice is the
# trunk, a via stack drops from it onto the pin under it in each bit, and a
# met3 branch on the bit's met3 track nearest the other pin reaches that pin
# through a met2 stub. The net is special, so the router leaves it alone.
proc trunk {block slices name} {
    set technology_db [ord::get_db_tech]
    set net [$block findNet $name]
    set terminal [$block findBTerm $name]
    if {$net eq "NULL" || $terminal eq "NULL"} {
        fail "no net or pin $name"
    }
    set pin_box [[lindex [$terminal getBPins] 0] getBoxes]
    set box [lindex $pin_box 0]
    set x [expr {([$box xMin] + [$box xMax]) / 2}]
    set slice [slice_at $slices $x]
    if {$slice eq ""} {
        fail "the trunk of $name at [expr {$x / 1000.0}] um lies in no slice"
    }
    set met2 [$technology_db findLayer met2]
    set met3 [$technology_db findLayer met3]
    foreach via_name {L1M1_PR M1M2_PR M2M3_PR} {
        set via($via_name) [$technology_db findVia $via_name]
        if {$via($via_name) eq "NULL"} {
            fail "the technology LEF has no via $via_name"
        }
    }
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire $met2 [$box xMin] [$box yMin] [$box xMax] [$box yMax] STRIPE
    set rows [dict get $slice rows]
    set height [[[lindex $rows 0] getSite] getHeight]
    set pitch [ord::microns_to_dbu 0.68]
    set offset [ord::microns_to_dbu 0.34]
    set half_width [ord::microns_to_dbu 0.15]
    set bits [dict create]
    foreach iterm [$net getITerms] {
        lassign [bit_of $slices [$iterm getInst]] pin_slice bit
        if {[dict get $pin_slice left] != [dict get $slice left]} {
            fail "$name reaches [[$iterm getInst] getName], which is outside the slice of its trunk"
        }
        dict lappend bits $bit $iterm
    }
    set branches 0
    dict for {bit iterms} $bits {
        set dropped 0
        foreach iterm $iterms {
            set boxes [pin_boxes [$iterm getInst] [$iterm getMTerm]]
            set point [landing $boxes $x]
            if {$point ne "" && !$dropped} {
                lassign $point px py
                drop_vias $wire [array get via] [$iterm getInst] [$iterm getMTerm] $px $py
                set dropped 1
                continue
            }
            set point [first_landing $boxes]
            if {$point eq ""} {
                fail "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] holds no mcon on a bus track"
            }
            lassign $point px py
            set bottom [[[lindex $rows $bit] getBBox] yMin]
            set ty [branch_track $bit $bottom $height $py [expr {min($x, $px) - $half_width}] [expr {max($x, $px) + $half_width}]]
            drop_vias $wire [array get via] [$iterm getInst] [$iterm getMTerm] $px $py
            # Pads of the two vias overlap where the pin is near the track.
            if {abs($py - $ty) >= [ord::microns_to_dbu 0.14]} {
                odb::dbSBox_create $wire $met2 [expr {$px - 70}] [expr {min($py, $ty)}] [expr {$px + 70}] [expr {max($py, $ty)}] STRIPE
            }
            odb::dbSBox_create $wire $via(M2M3_PR) $px $ty STRIPE
            odb::dbSBox_create $wire $via(M2M3_PR) $x $ty STRIPE
            odb::dbSBox_create $wire $met3 [expr {min($x, $px) - $half_width}] [expr {$ty - $half_width}] \
                [expr {max($x, $px) + $half_width}] [expr {$ty + $half_width}] STRIPE
            incr branches
        }
        if {!$dropped} {
            fail "no pin of $name in bit $bit lies under its trunk"
        }
    }
    puts "slice route: trunk $name on met2 at [expr {$x / 1000.0}] um, [dict size $bits] drops, $branches branches"
}

# Seconds of CPU that this process has used, from /proc.
proc cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / double($ticks)}]
}

proc main {} {
    set start [clock milliseconds]
    set technology [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set tracks [file join [setting FLOW_HOME] platforms sky130hd make_tracks.tcl]
    set def [setting AXTUNE_SLICE_DEF]
    set run [setting AXTUNE_SLICE_RUN]
    set lefs [setting AXTUNE_SLICE_LEF]
    foreach path [concat [list $technology $tracks $def] $lefs] {
        if {![file isfile $path]} {
            fail "$path does not exist"
        }
    }
    file mkdir $run

    # READ
    read_lef $technology
    foreach lef $lefs {
        read_lef $lef
    }
    read_def $def
    source $tracks
    set block [ord::get_db_block]
    set name [$block getName]
    if {[catch {check_placement -verbose} message]} {
        fail "the placement is not legal: $message"
    }

    # POWER
    # A tap column is one met2 track wide, which holds one strap of the width
    # that a via1 needs, so in each slice VPWR runs over the left tap column
    # and VGND over the right one. Each rail runs the whole row, so one strap
    # joins all the rails of its net in its slice, and the rails of abutted
    # slices meet at their common edge. The straps are drawn here and not by
    # pdngen, which moved a one-strap stripe off its offset.
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
    global_connect
    set technology_db [ord::get_db_tech]
    set slices [slices $block]
    foreach slice $slices {
        set columns [tap_columns $block $slice]
        strap $block $technology_db VPWR POWER [lindex $columns 0] $slice 1
        strap $block $technology_db VGND GROUND [lindex $columns end] $slice 0
    }

    # TRUNKS
    set ::occupied [dict create]
    set met3 [$technology_db findLayer met3]
    foreach terminal [$block getBTerms] {
        foreach pin [$terminal getBPins] {
            foreach box [$pin getBoxes] {
                if {[$box getTechLayer] eq $met3} {
                    dict lappend ::occupied [expr {([$box yMin] + [$box yMax]) / 2}] [list [$box xMin] [$box xMax]]
                }
            }
        }
    }
    # A trunk's pin runs over its slice from the bottom edge to the top.
    foreach terminal [$block getBTerms] {
        set net [$terminal getNet]
        if {[$net getSigType] eq "SIGNAL" && [llength [$net getITerms]] > 2} {
            set box [lindex [[lindex [$terminal getBPins] 0] getBoxes] 0]
            set slice [slice_at $slices [expr {([$box xMin] + [$box xMax]) / 2}]]
            if {$slice ne "" && [$box yMin] == [[[lindex [dict get $slice rows] 0] getBBox] yMin]
                    && [$box yMax] == [[[lindex [dict get $slice rows] end] getBBox] yMax]} {
                trunk $block $slices [$terminal getName]
            }
        }
    }

    # ROUTE
    # The iteration count bounds the detailed router's time; a violation
    # left at the end fails the route.
    set_routing_layers -signal met2-met3
    global_route
    set drc_report [file join $run drc.rpt]
    detailed_route -verbose 1 -droute_end_iter 30 -output_drc $drc_report
    set channel [open $drc_report r]
    set violations [regexp -all -line {^violation type} [read $channel]]
    close $channel
    if {$violations} {
        fail "$violations violations are left after detailed routing, in $drc_report"
    }
    foreach net [$block getNets] {
        if {![$net isSpecial] && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
            fail "net [$net getName] has no wire"
        }
    }
    write_db [file join $run $name.odb]
    write_def [file join $run $name.routed.def]
    set channel [open [file join $run route.time] w]
    puts $channel [format "wall %.1f cpu %.1f" [expr {([clock milliseconds] - $start) / 1000.0}] [cpu_seconds]]
    close $channel
    puts "SLICE ROUTE PASS"
}

if {[catch {main} message]} {
    fail "OpenROAD error: $message"
}
