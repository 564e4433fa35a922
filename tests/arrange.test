package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist euler order channel arrange draw} {
    source [file join $here .. axtune $step.tcl]
}
set arrange_cases [file join $here cases arrange]
set channel_cases [file join $here cases channel]
set einvn_plan [file join $here .. cells axtune_einvn_1 cell.tcl]

# All lengths are Magic database units of 5 nm. From the template: contact
# 34, gate to contact 11, poly space 42, diffusion extension 50, step gap 15,
# diffusion past a licon 12, diffusion space 54, poly past polycont 10, li1
# width and space 34, mcon landing half width 29, met1 space 28, bus tracks
# at 46 + 92 k.

proc einvn {} {
    global here
    return [axtune::netlist::read [file join $here cases netlist einvn.spice]]
}

proc devices_of {netlist} {
    set devices [dict create]
    foreach device [dict get $netlist devices] {
        dict set devices [dict get $device name] $device
    }
    return $devices
}

proc rows_of {netlist} {
    lassign [axtune::netlist::graphs [dict get $netlist devices]] up down
    return [dict create up [axtune::euler::cover $up] down [axtune::euler::cover $down]]
}

proc unflipped {rows} {
    set flips [dict create]
    foreach row {up down} {
        set index 0
        foreach path [dict get $rows $row] {
            dict set flips $row $index 0
            incr index
        }
    }
    return $flips
}

proc breakdown_sum {arrangement} {
    set sum 0
    dict for {kind length} [dict get $arrangement breakdown] {
        incr sum $length
    }
    return $sum
}

# RULE DISTANCES

# At L = 0.15 um (30): 15 + 11 + 17 = 43 to a contact, 86 (0.43 um) over one.
test arrange-contact-reach-30 "L 30: 15 + 11 + 17 = 43" -body {
    axtune::arrange::contact_reach 30
} -result 43

# An odd length puts its extra unit on the right, so the larger half counts.
test arrange-contact-reach-31 "L 31: 16 + 11 + 17 = 44" -body {
    axtune::arrange::contact_reach 31
} -result 44

test arrange-stack-30-30 "uncontacted node at L 30: 15 + 15 + 42 = 72 (0.36 um)" -body {
    axtune::arrange::stack_distance 30 30
} -result 72

test arrange-stack-30-31 "uncontacted node at L 30 and 31: 15 + 16 + 42 = 73" -body {
    axtune::arrange::stack_distance 30 31
} -result 73

test arrange-stack-31-30 "uncontacted node at L 31 and 30: 16 + 15 + 42 = 73" -body {
    axtune::arrange::stack_distance 31 30
} -result 73

test arrange-step-30-30 "width change at L 30: 15 + 50 + 15 + 15 = 95 (0.475 um)" -body {
    axtune::arrange::step_distance 30 30
} -result 95

test arrange-step-30-100 "width change at L 30 and 100: 15 + 50 + 15 + 50 = 130" -body {
    axtune::arrange::step_distance 30 100
} -result 130

test arrange-end-margin "contact to cell side: 17 + 12 + 27 = 56" -body {
    axtune::arrange::end_margin
} -result 56

test arrange-break "contacts across a diffusion break: 34 + 24 + 54 = 112" -body {
    axtune::arrange::break_distance
} -result 112

# li1 pitch 68, pads 54 wide with poly space 42, a pad beside a 30 line
# 27 + 15 + 42, trunks on one track 29 + 29 + 28 apart.
test arrange-channel-options "reaches are one unit under each clearance" -body {
    set options [axtune::arrange::channel_options {}]
    lmap key {reach_li reach_pad reach_line separation track_gap} {dict get $options $key}
} -result {67 95 83 2 86}

test arrange-line-reach-50 "a pad beside a line of L 50: 27 + 25 + 42 - 1 = 93" -body {
    axtune::arrange::line_reach 50
} -result 93

# PLACEMENT

# Design review R16: the pull-down of a three-input NAND is a three-high
# series stack, Y, two uncontacted nodes and VGND. On its own, with no
# pull-up, its contacts and gates sit at 56, 99, 171, 243 and 286, and the
# cell edge at 342, since 56 + 43 + 72 + 72 + 43 + 56 = 342.
test arrange-stack-three-columns "a three-high series stack sits at the rule distances" -body {
    set netlist [axtune::netlist::read [file join $arrange_cases stack_three.spice]]
    set devices [devices_of $netlist]
    lassign [axtune::netlist::graphs [dict get $netlist devices]] up down
    set rows [dict create up {} down [axtune::euler::cover $down]]
    set sequence [axtune::arrange::orient $rows {down {0 0}}]
    set columns {}
    for {set k 0} {$k < 3} {incr k} {
        lappend columns [list -1 $k]
    }
    set placement [axtune::arrange::place $sequence $columns $devices {}]
    list [lmap column [dict get $placement columns] {lindex $column 0}] \
        [lmap node [dict get $placement nodes] {dict get $node contact}] \
        [dict get $placement right] [dict get $placement width] \
        [dict get $placement breakdown]
} -result {{99 171 243} {56 {} {} 286} 342 368 {gate_pitches 0 contacts 86 width_changes 0 uncontacted_nodes 144 diffusion_breaks 0 end_margins 112 channel_clearances 0 rounding 26}}

test arrange-clearance-loop "clearances that run both ways round a loop are refused" -body {
    set netlist [axtune::netlist::read [file join $arrange_cases stack_three.spice]]
    lassign [axtune::netlist::graphs [dict get $netlist devices]] up down
    set sequence [axtune::arrange::orient [dict create up {} down [axtune::euler::cover $down]] {down {0 0}}]
    axtune::arrange::place $sequence {{-1 0} {-1 1} {-1 2}} [devices_of $netlist] \
        {{{column 2} {column 0} 10}}
} -returnCodes error -result {arrange: the clearances between shapes form a loop that no placement meets}

test arrange-clearance-widens "a clearance longer than the rule distance moves the later column" -body {
    set netlist [axtune::netlist::read [file join $arrange_cases stack_three.spice]]
    lassign [axtune::netlist::graphs [dict get $netlist devices]] up down
    set sequence [axtune::arrange::orient [dict create up {} down [axtune::euler::cover $down]] {down {0 0}}]
    set placement [axtune::arrange::place $sequence {{-1 0} {-1 1} {-1 2}} [devices_of $netlist] \
        {{{column 0} {column 1} 84}}]
    list [lmap column [dict get $placement columns] {lindex $column 0}] \
        [dict get $placement breakdown]
} -result {{99 183 255} {gate_pitches 0 contacts 86 width_changes 0 uncontacted_nodes 144 diffusion_breaks 0 end_margins 112 channel_clearances 12 rounding 14}}

# A port that is the middle node of one row, used nowhere else, still needs
# a contact to reach its pin.
test arrange-middle-ports "ports that are single middle nodes get contacts" -body {
    set netlist [axtune::netlist::read [file join $arrange_cases middle_ports.spice]]
    set plan [axtune::netlist::read_plan [file join $arrange_cases middle_ports.tcl]]
    set arrangement [axtune::arrange::layout $netlist $plan]
    set contacted {}
    foreach node [dict get $arrangement nodes] {
        if {[dict get $node net] in {X Y} && [dict get $node contact] ne ""} {
            lappend contacted [dict get $node net]
        }
    }
    lsort $contacted
} -result {X Y}

# SHARED COLUMNS

test arrange-share-up-down "an up-only then a down-only column become one" -body {
    axtune::arrange::share_columns {{0 -1} {-1 0} {1 1}}
} -result {{0 0} {1 1}}

test arrange-share-down-up "a down-only then an up-only column become one" -body {
    axtune::arrange::share_columns {{1 1} {-1 2} {2 -1}}
} -result {{1 1} {2 2}}

test arrange-share-same-row "two up-only columns stay apart" -body {
    axtune::arrange::share_columns {{0 -1} {1 -1} {-1 0}}
} -result {{0 -1} {1 0}}

# Gate index 0 is a gate like any other, so a column that holds it in either
# row is full.
test arrange-share-full-down-zero "a full column whose pull-down gate is 0 stays apart from a down-only one" -body {
    axtune::arrange::share_columns {{1 0} {-1 2}}
} -result {{1 0} {-1 2}}

test arrange-share-down-zero "a down-only column of gate 0 joins the up-only column after it" -body {
    axtune::arrange::share_columns {{-1 0} {1 -1}}
} -result {{1 0}}

test arrange-share-next-down-zero "a down-only column stays apart from a full column whose pull-down gate is 0" -body {
    axtune::arrange::share_columns {{-1 2} {1 0}}
} -result {{-1 2} {1 0}}

test arrange-split "a split puts the pull-up gate first" -body {
    axtune::arrange::split_column {{0 0} {1 2} {2 3}} 1
} -result {{0 0} {1 -1} {-1 2} {2 3}}

test arrange-renumber "a split moves the later columns of a clearance up by one" -body {
    list [axtune::arrange::renumber {{column 0} {column 3} 84} 1] \
        [axtune::arrange::renumber {{node up 0 1} {column 1} 68} 1]
} -result {{{column 0} {column 4} 84} {{node up 0 1} {column 1} 68}}

# Design review R15: both shared columns of the unflipped four-high stacks
# cut their poly, one with P above Q and one with Q above P. The channel
# refuses that as a cycle, and the arrangement splits one of them.
test arrange-shared-cycle-refused "the channel names the two cuts of the cycle" -body {
    set file [open [file join $channel_cases shared_cycle.pins]]
    set pins [read $file]
    close $file
    set options [axtune::arrange::channel_options {}]
    catch {axtune::channel::route $pins 6 $options} message details
    list $message [dict get $details -errorcode]
} -result {{channel: vertical constraint cycle P above Q above P} {AXTUNE CHANNEL CYCLE {{0 1 line} {0 1 line} {0 1 cut} {2 3 line} {2 3 line} {2 3 cut}}}}

test arrange-shared-cycle-split "the cycle case ends in separate columns, not an error" -body {
    set netlist [axtune::netlist::read [file join $channel_cases shared_cycle.spice]]
    set plan [axtune::netlist::read_plan [file join $channel_cases shared_cycle.tcl]]
    set rows [rows_of $netlist]
    set flips [unflipped $rows]
    set sequence [axtune::arrange::orient $rows $flips]
    set before [axtune::arrange::share_columns [axtune::arrange::align $sequence [devices_of $netlist]]]
    set arrangement [axtune::arrange::arrange $rows $flips [devices_of $netlist] $plan]
    list $before [lmap column [dict get $arrangement columns] {lrange $column 1 2}]
} -result {{{0 0} {1 1} {2 2} {3 3}} {{0 -1} {-1 0} {1 1} {2 2} {3 3}}}

# REPAIRS

proc attempt {positions pins causes} {
    dict create pins $pins causes $causes placement [dict create positions $positions]
}

test arrange-repair-left-first "a clearance runs from the left item whichever pin comes first" -body {
    set pins [list \
        [dict create net A column 99 side both kind gate item {column 0} reach_line 83] \
        [dict create net B column 56 side top kind contact item {node up 0 0}]]
    set positions [dict create {column 0} 99 {node up 0 0} 56]
    list [axtune::arrange::repairs [attempt $positions $pins {{0 1 li1}}]] \
        [axtune::arrange::repairs [attempt $positions [lreverse $pins] {{0 1 li1}}]]
} -result {{{clear {node up 0 0} {column 0} 68}} {{clear {node up 0 0} {column 0} 68}}}

test arrange-repair-pad-line "a pad beside a line needs the larger line reach plus one" -body {
    set pins [list \
        [dict create net A column 100 side both kind gate item {column 0} reach_line 83] \
        [dict create net B column 172 side top kind gate item {column 1} reach_line 93]]
    set positions [dict create {column 0} 100 {column 1} 172]
    list [axtune::arrange::repairs [attempt $positions $pins {{0 1 line}}]] \
        [axtune::arrange::repairs [attempt $positions $pins {{0 1 pad}}]]
} -result {{{clear {column 0} {column 1} 94}} {{clear {column 0} {column 1} 96}}}

test arrange-repair-cut "two gates of one column are split, not moved apart" -body {
    set pins [list \
        [dict create net P column 100 side top kind gate item {column 2} reach_line 83] \
        [dict create net Q column 100 side bottom kind gate item {column 2} reach_line 83]]
    axtune::arrange::repairs [attempt [dict create {column 2} 100] $pins {{0 1 cut}}]
} -result {{split 2}}

test arrange-repair-port "a port pin in a conflict moves to its next track" -body {
    set pins [list \
        [dict create net A column 230 side both kind point item {port A}] \
        [dict create net B column 219 side both kind gate item {column 1} reach_line 83]]
    axtune::arrange::repairs [attempt [dict create {column 1} 219] $pins {{0 1 li1}}]
} -result {{port A}}

test arrange-narrowest "the repair of least width wins in either order" -body {
    list [axtune::arrange::narrowest {{400 wide} {380 narrow}}] \
        [axtune::arrange::narrowest {{380 narrow} {400 wide}}]
} -result {narrow narrow}

test arrange-narrowest-tie "of two repairs of one width the first wins" -body {
    axtune::arrange::narrowest {{380 first} {380 second}}
} -result first

# PORT PINS

test arrange-port-nearest "a port takes the track nearest its net" -body {
    set pins [list [dict create net A column 219 side both kind gate]]
    set plan [dict create pins {A {direction input side left} VPWR {direction power side both}}]
    dict get [lindex [axtune::arrange::port_pins $pins $plan 460 {}] 0] column
} -result 230

# Pins at 100 and 219: track 230 lies 11 from 219, track 138 lies 38 from 100.
test arrange-port-two-pins "the nearer of two pins decides, in either order" -body {
    set plan [dict create pins {A {direction input side left}}]
    set pins [list [dict create net A column 100 side both kind gate] [dict create net A column 219 side both kind gate]]
    list [dict get [lindex [axtune::arrange::port_pins $pins $plan 460 {}] 0] column] \
        [dict get [lindex [axtune::arrange::port_pins [lreverse $pins] $plan 460 {}] 0] column]
} -result {230 230}

# 184 lies 46 from both 138 and 230.
test arrange-port-tie-left "a left port takes the lower of two tracks at one distance" -body {
    set pins [list [dict create net A column 184 side both kind gate]]
    set plan [dict create pins {A {direction input side left}}]
    dict get [lindex [axtune::arrange::port_pins $pins $plan 460 {}] 0] column
} -result 138

test arrange-port-tie-right "a right port takes the higher of two tracks at one distance" -body {
    set pins [list [dict create net A column 184 side both kind gate]]
    set plan [dict create pins {A {direction output side right}}]
    dict get [lindex [axtune::arrange::port_pins $pins $plan 460 {}] 0] column
} -result 230

test arrange-port-next "a port's second choice is its second nearest track" -body {
    set pins [list [dict create net A column 219 side both kind gate]]
    set plan [dict create pins {A {direction input side left}}]
    dict get [lindex [axtune::arrange::port_pins $pins $plan 460 {A 1}] 0] column
} -result 138

test arrange-port-exhausted "a port with no track left is refused" -body {
    set pins [list [dict create net A column 219 side both kind gate]]
    set plan [dict create pins {A {direction input side left}}]
    axtune::arrange::port_pins $pins $plan 460 {A 5}
} -returnCodes error -result {arrange: port A has no bus track left}

test arrange-port-unreached "a port that reaches no device is refused" -body {
    set pins [list [dict create net A column 219 side both kind gate]]
    set plan [dict create pins {B {direction input side left}}]
    axtune::arrange::port_pins $pins $plan 460 {}
} -returnCodes error -result {arrange: port B reaches no device}

# SCORES

test arrange-better-first "a smaller first key wins whatever follows" -body {
    list [axtune::arrange::better {460 400 3} {552 300 1}] [axtune::arrange::better {552 300 1} {460 400 3}]
} -result {1 0}

test arrange-better-later "an equal first key falls to the next" -body {
    list [axtune::arrange::better {460 400 3} {460 427 1}] [axtune::arrange::better {460 427 1} {460 400 3}]
} -result {1 0}

test arrange-better-equal "an equal score does not replace the first" -body {
    axtune::arrange::better {460 427 5} {460 427 5}
} -result 0

# WIDTHS OF EINVN_1

# Design review R13: at its own sizes and at the hd sizes (pfets 0.64 and
# 1.0 um, nfets 0.42 and 0.65 um) einvn_1 is 5 tracks, 2.30 um.
foreach {name path} [list own [file join $here cases netlist einvn.spice] \
        hd [file join $arrange_cases einvn_hd_sizes.spice]] {
    test arrange-einvn-width-$name "einvn_1 at the $name sizes is 5 tracks wide" -body {
        set arrangement [axtune::arrange::layout [axtune::netlist::read $path] \
            [axtune::netlist::read_plan $einvn_plan]]
        list [dict get $arrangement width] [breakdown_sum $arrangement]
    } -result {460 460}
}

# AREA BOUND

test arrange-bound-at "a cell exactly as wide as its bound is within it" -body {
    axtune::arrange::width_check [dict create width 460] [dict create area_bound 5]
} -result {tracks 5 bound 5 over 0}

test arrange-bound-over "a cell one track over its bound is over by one" -body {
    axtune::arrange::width_check [dict create width 552] [dict create area_bound 5]
} -result {tracks 6 bound 5 over 1}

test arrange-bound-report "the report says when a cell is over its bound" -body {
    list [axtune::arrange::bound_line cell [axtune::arrange::width_check [dict create width 460] [dict create area_bound 5]]] \
        [axtune::arrange::bound_line cell [axtune::arrange::width_check [dict create width 552] [dict create area_bound 5]]]
} -result {{cell area bound 5 tracks, 5 used, within} {cell area bound 5 tracks, 6 used, over by 1}}

test arrange-bound-ragged "a width off the track grid is refused" -body {
    axtune::arrange::width_check [dict create width 470] [dict create area_bound 5]
} -returnCodes error -result {arrange: width 470 is not a whole number of 92 unit tracks}

# SEARCH ERRORS

test arrange-search-fault-surfaces "an error that is no refusal stops the search as itself" -body {
    rename axtune::order::align saved_align
    proc axtune::order::align {up down} {
        error "align broke"
    }
    try {
        axtune::arrange::layout [einvn] [axtune::netlist::read_plan $einvn_plan]
    } on error message {
        set message
    } finally {
        rename axtune::order::align {}
        rename saved_align axtune::order::align
    }
} -result {align broke}

test arrange-search-refusal-collected "refusals of every arrangement are reported together" -body {
    rename axtune::channel::route saved_route
    proc axtune::channel::route {args} {
        error "channel: no room"
    }
    try {
        axtune::arrange::layout [einvn] [axtune::netlist::read_plan $einvn_plan]
    } on error message {
        set message
    } finally {
        rename axtune::channel::route {}
        rename saved_route axtune::channel::route
    }
} -match glob -result {arrange: no arrangement of * routes: *channel: no room*}

# SEARCH OVER REPAIRS

proc ebufn_case {{bound_file ebufn_bound_10.tcl}} {
    global arrange_cases
    list [axtune::netlist::read [file join $arrange_cases ebufn_two_fingers.spice]] \
        [axtune::netlist::read_plan [file join $arrange_cases $bound_file]]
}

# EBUFN_4 FINGER PLAN
# The four-finger draft of axtune_ebufn_4 (0.84 um over 0.42 um, one middle
# net in each row) against its first three-stack plan (1.20 um over 0.45 um,
# a middle net for each stack), both at the bound of 13 tracks. The draft
# runs the whole search without a fit.
proc ebufn_4_plan {case} {
    global arrange_cases
    set arrangement [axtune::arrange::layout [axtune::netlist::read [file join $arrange_cases $case]] \
        [axtune::netlist::read_plan [file join $arrange_cases ebufn_4_bound_13.tcl]]]
    set parts {}
    dict for {kind length} [dict get $arrangement breakdown] {
        lappend parts "[string map {_ { }} $kind] [format %.3f [expr {$length / 200.0}]]"
    }
    puts "note: ebufn_4 [file rootname $case]: [axtune::arrange::tracks_of $arrangement] tracks, [join $parts {, }]"
    return [list [axtune::arrange::tracks_of $arrangement] [expr {[breakdown_sum $arrangement] == [dict get $arrangement width]}] \
        [dict get $arrangement search]]
}

test arrange-ebufn-4-four-fingers "the four-finger draft of ebufn_4 takes 16 tracks" -body {
    ebufn_4_plan ebufn_4_four_fingers.spice
} -result {16 1 {run 1 nodes 2000 complete 0 limit 2000}}

test arrange-ebufn-4-three-stacks "three stacks with middles of their own fit ebufn_4's 13 tracks" -body {
    ebufn_4_plan ebufn_4_three_stacks.spice
} -result {12 1 {run 0 nodes 0 complete 1 limit 2000}}

# At two output fingers of 0.84 um (pfet) over 0.42 um (nfet) the greedy
# choice is 11 tracks. With a bound of 10 the search runs and stops at its
# 11th node, the first arrangement of 10 tracks.
test arrange-search-within "the search finds an arrangement within the bound where the greedy choice is over it" -body {
    lassign [ebufn_case] netlist plan
    set arrangement [axtune::arrange::layout $netlist $plan]
    list [axtune::arrange::tracks_of $arrangement] [dict get $arrangement search]
} -result {10 {run 1 nodes 11 complete 1 limit 2000}}

test arrange-search-at-limit "a search that needs exactly its node limit completes" -body {
    lassign [ebufn_case] netlist plan
    set arrangement [axtune::arrange::layout $netlist $plan 11]
    list [axtune::arrange::tracks_of $arrangement] [dict get $arrangement search] \
        [axtune::arrange::search_line cell $arrangement 10]
} -result {10 {run 1 nodes 11 complete 1 limit 11} {cell arrangement search 11 nodes of 11, complete, stopped at the first arrangement within the area bound, 10 tracks}}

test arrange-search-under-limit "a search one node short stops and keeps the greedy choice" -body {
    lassign [ebufn_case] netlist plan
    set arrangement [axtune::arrange::layout $netlist $plan 10]
    list [axtune::arrange::tracks_of $arrangement] [dict get $arrangement search] \
        [axtune::arrange::search_line cell $arrangement 10]
} -result {11 {run 1 nodes 10 complete 0 limit 10} {cell arrangement search 10 nodes of 10, stopped at the node limit, keeps the narrowest arrangement found, 11 tracks}}

test arrange-search-line-complete "a complete search over the bound says that none is narrower" -body {
    axtune::arrange::search_line cell {width 920 search {run 1 nodes 956 complete 1 limit 2000}} 9
} -result {cell arrangement search 956 nodes of 2000, complete, none narrower than 10 tracks}

test arrange-search-not-run "a greedy choice within the bound is kept without a search" -body {
    set arrangement [axtune::arrange::layout [einvn] [axtune::netlist::read_plan $einvn_plan]]
    list [dict get $arrangement search] [axtune::arrange::search_line cell $arrangement 5]
} -result {{run 0 nodes 0 complete 1 limit 2000} {cell arrangement search not run, as the greedy choice is within the area bound}}

# Listed in either order, the repairs of a refusal give the same search. It
# starts from the greedy choice's 11 tracks, as layout starts it.
proc ebufn_search {{bound 10}} {
    lassign [ebufn_case] netlist plan
    dict set plan area_bound $bound
    lassign [axtune::arrange::prepare $netlist $plan] rows devices sides
    axtune::arrange::search $rows $devices $plan $sides 11 2000
}

test arrange-search-repair-order "repairs listed in reverse give the same arrangement and node count" -body {
    set forward [ebufn_search]
    rename axtune::arrange::repairs axtune::arrange::saved_repairs
    proc axtune::arrange::repairs {attempt} {
        lreverse [axtune::arrange::saved_repairs $attempt]
    }
    try {
        set backward [ebufn_search]
    } finally {
        rename axtune::arrange::repairs {}
        rename axtune::arrange::saved_repairs axtune::arrange::repairs
    }
    list [expr {[dict get $forward arrangement columns] eq [dict get $backward arrangement columns]}] \
        [expr {[dict get $forward arrangement positions] eq [dict get $backward arrangement positions]}] \
        [dict get $forward nodes] [dict get $backward nodes]
} -result {1 1 11 11}

# Two clearances of the same 90 units, applied in both orders, and a split
# with a clearance whose column it renumbers, in both orders.
test arrange-search-same-state "one set of repairs reached in two orders is one state" -body {
    set columns {{0 0} {1 1} {2 2}}
    set first {clear {column 0} {column 1} 90}
    set second {clear {column 1} {column 2} 90}
    set keys {}
    foreach order [list [list $first $second] [list $second $first]] {
        set state [dict create variant 0 columns $columns extras {} port_choice {}]
        foreach repair $order {
            lassign [axtune::arrange::apply_repair $repair [dict get $state columns] [dict get $state extras] \
                [dict get $state port_choice]] c e p
            set state [dict replace $state columns $c extras $e port_choice $p]
        }
        lappend keys [axtune::arrange::state_key $state]
    }
    set split_first [axtune::arrange::apply_repair {clear {column 0} {column 3} 90} \
        {*}[axtune::arrange::apply_repair {split 1} $columns {} {}]]
    set clear_first [axtune::arrange::apply_repair {split 1} \
        {*}[axtune::arrange::apply_repair {clear {column 0} {column 2} 90} $columns {} {}]]
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {$split_first eq $clear_first}] $split_first
} -result {1 1 {{{0 0} {1 -1} {-1 1} {2 2}} {{{column 0} {column 3} 90}} {}}}

# With a bound of 9 the search is complete at 956 nodes with 10 tracks, and
# it takes states off its stack that it reached before.
test arrange-search-counted-once "a search places each state once, however often it reaches it" -body {
    set ::placed {}
    set ::taken 0
    rename axtune::arrange::place axtune::arrange::saved_place
    proc axtune::arrange::place {sequence columns devices extras {ports {}}} {
        lappend ::placed [axtune::arrange::state_key [uplevel 1 {set state}]]
        axtune::arrange::saved_place $sequence $columns $devices $extras $ports
    }
    rename axtune::arrange::state_key axtune::arrange::saved_state_key
    proc axtune::arrange::state_key {state} {
        incr ::taken
        axtune::arrange::saved_state_key $state
    }
    try {
        set search [ebufn_search 9]
    } finally {
        rename axtune::arrange::place {}
        rename axtune::arrange::saved_place axtune::arrange::place
        rename axtune::arrange::state_key {}
        rename axtune::arrange::saved_state_key axtune::arrange::state_key
    }
    list [llength $::placed] [llength [lsort -unique $::placed]] [dict get $search nodes] \
        [dict get $search complete] [axtune::arrange::tracks_of [dict get $search arrangement]] \
        [expr {$::taken - [llength $::placed] > 100}]
} -result {956 956 956 1 10 1}

test arrange-search-garbled-repair "a repair of no known kind is refused" -body {
    axtune::arrange::apply_repair {move {column 1}} {{0 0}} {} {}
} -returnCodes error -result {arrange: 'move {column 1}' is no repair}

test arrange-search-garbled-limit "a node limit that is not a whole number is refused" -body {
    lassign [ebufn_case] netlist plan
    axtune::arrange::layout $netlist $plan many
} -returnCodes error -result {arrange: the node limit 'many' is not a positive whole number}

test arrange-search-garbled-limit-unused "a garbled node limit is refused where no search would run" -body {
    axtune::arrange::layout [einvn] [axtune::netlist::read_plan $einvn_plan] 0
} -returnCodes error -result {arrange: the node limit '0' is not a positive whole number}

test arrange-search-garbled-bound "an area bound that is not a whole number is refused" -body {
    lassign [ebufn_case] netlist plan
    axtune::arrange::layout $netlist [dict replace $plan area_bound nine]
} -returnCodes error -result {arrange: the area bound 'nine' is not a whole number of tracks}

# The plan command of a copy of the tool, whose cell has a garbled area
# bound, fails with the plan reader's message and writes no plan.
test arrange-plan-garbled-writes-nothing "a garbled plan fails the plan command and writes nothing" -body {
    set root [file join [tcltest::temporaryDirectory] garbled_plan_root]
    file delete -force $root
    file mkdir [file join $root cells axtune_ebufn_2]
    file copy [file join $here .. axtune] [file join $root axtune]
    file copy [file join $arrange_cases garbled_bound.tcl] [file join $root cells axtune_ebufn_2 cell.tcl]
    set out [file join $root axtune_ebufn_2.plan]
    set code [catch {exec tclsh [file join $root axtune axtune.tcl] plan axtune_ebufn_2 \
        [file join $arrange_cases ebufn_two_fingers.spice] $out 2>@1} message]
    set written [file exists $out]
    file delete -force $root
    list $code $written [regsub {plan: \S+: } [lindex [split $message \n] 0] {plan: CELL: }]
} -result {1 0 {axtune: plan: CELL: area_bound nine is not a whole number of tracks}}

# CPU TIME

# The fields after the command name: state, parent, group, session, terminal,
# foreground group, flags, four fault counts, then user 250 and system 50
# ticks.
test arrange-cpu-seconds "user and system ticks over the ticks a second" -body {
    axtune::arrange::cpu_seconds {8055 (tcl (sh)) R 8053 8053 5505 0 -1 4194304 102 0 0 0 250 50 0 0 20 0} 100
} -result 3.0

test arrange-cpu-seconds-garbled "a process status without the CPU fields is refused" -body {
    axtune::arrange::cpu_seconds {8055 (tclsh) R 8053} 100
} -returnCodes error -result {arrange: no CPU times in the process status '8055 (tclsh) R 8053'}

test arrange-cpu-seconds-ticks "a clock of no ticks a second is refused" -body {
    axtune::arrange::cpu_seconds {8055 (tclsh) R 8053 8053 5505 0 -1 4194304 102 0 0 0 250 50 0 0 20 0} 0
} -returnCodes error -result {arrange: the process status gives CPU times '250' and '50' at '0' ticks a second}

test arrange-cpu-seconds-own "this process has used some CPU time" -body {
    expr {[axtune::arrange::cpu_seconds] > 0}
} -result 1

# PIN SIDES

test arrange-side-cost-kept "ports on their planned sides cost less" -body {
    axtune::arrange::side_cost {ports {A 100 Z 300}} {A left Z right}
} -result -200

test arrange-side-cost-swapped "ports on the wrong sides cost more" -body {
    axtune::arrange::side_cost {ports {A 300 Z 100}} {A left Z right}
} -result 200

test arrange-side-cost-top "a port on the top side costs nothing" -body {
    axtune::arrange::side_cost {ports {S 300}} {S top}
} -result 0

test arrange-mirrored-ports "a mirrored arrangement reflects its ports about the middle" -body {
    list [axtune::arrange::port_positions {width 460 ports {A 300 Z 100} mirror 1}] \
        [axtune::arrange::port_positions {width 460 ports {A 300 Z 100} mirror 0}] \
        [axtune::arrange::port_positions {width 460 ports {A 300 Z 100}}]
} -result {{A 160 Z 360} {A 300 Z 100} {A 300 Z 100}}

test arrange-mirrored-cost "the mirror of an arrangement with swapped sides keeps them" -body {
    axtune::arrange::side_cost [axtune::arrange::mirrored {width 460 ports {A 300 Z 100}}] {A left Z right}
} -result -200

# LANDINGS

# Landings are 0.29 by 0.23 um, so on tracks 0.34 um apart they are 0.11 um
# apart in y, and the met1 spacing of 0.14 um needs sqrt(0.14^2 - 0.11^2) =
# 0.0866 um in x: centres 0.3766 um apart, 76 units on the 5 nm grid.
test arrange-landing-reach "landings closer than 76 units meet across neighbouring tracks" -body {
    axtune::arrange::landing_reach
} -result 75

# CHANNEL HEIGHT

# Pull-down diffusion from y = 47 and pull-up diffusion to y = 769; pad
# clearances 55 (n) and 64 (p). The widest devices, 130 and 200 units, set
# the first track at 47 + 130 + 55 = 232, and the narrowest, 84 and 84,
# allow tracks up to 769 - 84 - 64 = 621 at the met1 pitch of 68.
set mixed_devices [dict create \
    p1 [dict create model sky130_fd_pr__pfet_01v8_hvt w 0.420] p2 [dict create model sky130_fd_pr__pfet_01v8_hvt w 1.000] \
    n1 [dict create model sky130_fd_pr__nfet_01v8 w 0.420] n2 [dict create model sky130_fd_pr__nfet_01v8 w 0.650]]

test arrange-channel-tracks "tracks run from the widest devices' channel into the narrow devices' room" -body {
    axtune::arrange::channel_tracks $mixed_devices
} -result {{232 300 368 436 504 572} 177 569}

# The 1.0 um pfet's diffusion ends at 769 - 200 = 569, so tracks above
# 569 - 64 = 505 are blocked from its left neighbour's gate at 100 to its end
# contact at 250 plus 29 of diffusion, widened by 64 on both sides.
test arrange-track-blockage "a wide device blocks the tracks within the pad clearance of its diffusion" -body {
    set sequence [dict create up [dict create paths [dict create 0 [dict create nodes {A VPWR B} edges {p1 p2}]]] \
        down [dict create paths {}]]
    set placement [dict create gate_position {p1 100 p2 200} nodes [list \
        [dict create row up path 0 index 0 contact 50] [dict create row up path 0 index 2 contact 250]]]
    axtune::arrange::track_blockage $sequence $placement $mixed_devices {232 300 368 436 504 572}
} -result {{5 36 343}}

test arrange-track-blockage-limit "a track just at the pad clearance is free and one unit nearer is blocked" -body {
    set sequence [dict create up [dict create paths [dict create 0 [dict create nodes {A VPWR B} edges {p1 p2}]]] \
        down [dict create paths {}]]
    set placement [dict create gate_position {p1 100 p2 200} nodes [list \
        [dict create row up path 0 index 0 contact 50] [dict create row up path 0 index 2 contact 250]]]
    axtune::arrange::track_blockage $sequence $placement $mixed_devices {505 506}
} -result {{1 36 343}}

# A routing that spills a net with a pin the spill track cannot reach is
# refused, and the refusal names the longest chain of the pins as its causes,
# so that the repairs move pins apart until none is left to try.
test arrange-unreachable-spill-causes "a spill of a net with a pull-down pin is refused after its repairs" -body {
    rename axtune::channel::route axtune::channel::saved_route
    proc axtune::channel::route {pins tracks options} {
        return [dict create tracks {} spill Z used 0 constraints {}]
    }
    try {
        axtune::arrange::layout [einvn] [axtune::netlist::read_plan $einvn_plan]
    } on error message {
        set message
    } finally {
        rename axtune::channel::route {}
        rename axtune::channel::saved_route axtune::channel::route
    }
} -result {arrange: no arrangement of einvn_like routes: arrange: spilled net Z has a pin that is not a pull-up contact, which the spill track cannot reach; the search stopped at its limit of 2000 nodes}

cleanupTests
