namespace eval axtune::arrange {
    namespace path {::tcl::mathfunc ::axtune::template}
    # Nodes of the search over repairs, each a placement and at most one
    # channel route. It is counted, never timed.
    variable node_limit_default 2000
}

# All positions are Magic database units of 5 nm (magscale 1 2). Gates and
# diffusion contacts sit at the rule distances. Only pins and the cell width
# sit on the 0.46 um track grid, with tracks at x = 46 + 92 k.

# RULE DISTANCES

# The larger half of a gate of odd length, since the draw step puts the
# extra unit on the right.
proc axtune::arrange::half {length} {
    return [expr {($length + 1) / 2}]
}

# Gate centre to the centre of a diffusion contact beside it.
proc axtune::arrange::contact_reach {length} {
    return [expr {[half $length] + [u gate_to_contact] + [u contact_size] / 2}]
}

# Two gates over a node without a contact, or two neighbouring gate columns.
proc axtune::arrange::stack_distance {left right} {
    return [expr {[half $left] + [half $right] + [u poly_space]}]
}

# Two gates of unequal width on one diffusion. The wider diffusion runs its
# full extension past its gate, then steps clear of the narrower gate's poly.
proc axtune::arrange::step_distance {left right} {
    return [expr {[half $left] + [u diff_extension] + [u diff_step_gap] + [half $right]}]
}

# An end contact's centre to the cell side, so that diffusions of abutted
# cells keep the diffusion spacing.
proc axtune::arrange::end_margin {} {
    return [expr {[u contact_size] / 2 + [u diff_enclose_side] + ([u diff_space] + 1) / 2}]
}

# The end contacts of two sub-cells on either side of a diffusion break.
proc axtune::arrange::break_distance {} {
    return [expr {[u contact_size] + 2 * [u diff_enclose_side] + [u diff_space]}]
}

# CHANNEL REACHES
# Two shapes of different nets closer than these distances must not overlap
# in y, so the channel router orders them.

proc axtune::arrange::pad_half {} {
    return [expr {[u contact_size] / 2 + [u poly_enclose]}]
}

proc axtune::arrange::channel_options {spill_blocked} {
    set landing_half [expr {[u contact_size] / 2 + [u met1_enclose_end]}]
    return [dict create \
        spill_blocked $spill_blocked \
        reach_li [expr {[u li_width] + [u li_space] - 1}] \
        reach_landing [landing_reach] \
        reach_pad [expr {2 * [pad_half] + [u poly_space] - 1}] \
        reach_line [line_reach [u length_min]] \
        separation [axtune::template::get channel_separation] \
        track_gap [expr {2 * $landing_half + [u met1_space]}]]
}

# Two met1 landings on neighbouring tracks are 0.11 um apart in y, so their
# corners need this much more in x to keep the met1 spacing.
proc axtune::arrange::landing_reach {} {
    set landing_width [expr {[u contact_size] + 2 * [u met1_enclose_end]}]
    set landing_height [expr {[u contact_size] + 2 * [u met1_enclose]}]
    set gap_y [expr {[u met1_pitch] - $landing_height}]
    set space [u met1_space]
    set gap_x [expr {$gap_y >= $space ? 0 : int(ceil(sqrt($space * $space - $gap_y * $gap_y)))}]
    return [expr {$landing_width + $gap_x - 1}]
}

# A poly pad beside the poly line of a gate of length L.
proc axtune::arrange::line_reach {length} {
    return [expr {[pad_half] + [half $length] + [u poly_space] - 1}]
}

# The x of bus track k.
proc axtune::arrange::track_x {k} {
    return [expr {[u bus_offset] + $k * [u width_grid]}]
}

# SEARCH

# Lays out a logic cell. Tries both orientations of each sub-cell in a fixed
# order, and keeps the narrowest arrangement in whole tracks that the channel
# router accepts, then the one whose ports best keep their planned sides, as
# drawn or mirrored, then one that is not mirrored, then the one with the least
# drawn width, then the one with fewer tracks, then the first. Each
# orientation takes the narrowest repair of each round. Only when that greedy
# result is over the area bound, or refused, does the depth-first search over
# the same repairs run.
proc axtune::arrange::layout {netlist plan {node_limit ""}} {
    variable node_limit_default
    if {$node_limit eq ""} {
        set node_limit $node_limit_default
    }
    check_limit $node_limit
    set bound [dict get $plan area_bound]
    if {![string is integer -strict $bound] || $bound < 1} {
        error "arrange: the area bound '$bound' is not a whole number of tracks"
    }
    lassign [prepare $netlist $plan] rows devices sides weights
    set path_count [expr {[llength [dict get $rows up]] + [llength [dict get $rows down]]}]

    # GREEDY CHOICE
    set best ""
    set failures {}
    for {set variant 0} {$variant < 2 ** $path_count} {incr variant} {
        set flips [variant_flips $rows $variant]
        # A refused arrangement is the next one's chance; any other error is a fault.
        if {[catch {arrange $rows $flips $devices $plan} arrangement options]} {
            if {![regexp {^(channel|arrange): } $arrangement]} {
                return -options $options $arrangement
            }
            lappend failures $arrangement
            continue
        }
        set score [score $arrangement $sides]
        if {$best eq "" || [better $score $best_score]} {
            set best [dict merge $arrangement [dict create variant $variant mirror [lindex $score 2]]]
            set best_score $score
        }
    }

    # SEARCH OVER REPAIRS
    set search [dict create run 0 nodes 0 complete 1 limit $node_limit]
    if {$best eq "" || [dict get [width_check $best $plan] over]} {
        set search [search $rows $devices $plan $sides [expr {$best eq "" ? "" : [tracks_of $best]}] $node_limit]
        if {[dict get $search arrangement] ne ""} {
            set best [dict get $search arrangement]
        }
        dict unset search arrangement
    }
    if {$best eq ""} {
        set reasons [lsort -unique $failures]
        set line "arrange: no arrangement of [dict get $netlist name] routes: [join [lrange $reasons 0 3] {; }]"
        if {![dict get $search complete]} {
            append line "; the search stopped at its limit of $node_limit nodes"
        }
        error $line
    }
    dict set best weights $weights
    dict set best search $search
    return $best
}

proc axtune::arrange::check_limit {limit} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "arrange: the node limit '$limit' is not a positive whole number"
    }
}

# The rows, devices, port sides and gate weights of a netlist, after the
# checks that no arrangement could pass.
proc axtune::arrange::prepare {netlist plan} {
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
            error "arrange: cover of the $row network is wrong: $problem"
        }
        dict set rows $row [axtune::order::subcells $paths $weights]
    }
    foreach device [dict get $netlist devices] {
        set width [axtune::template::units [dict get $device w]]
        if {[dict get $device model] eq [axtune::template::get pull_up_model]} {
            if {[u pdiff_top] - $width - [u well_enclose_pdiff] < [u well_edge]} {
                error "arrange: pull-up width [expr {$width / 200.0}] leaves the n-well at [dict get $device name]"
            }
        } elseif {[u ndiff_bottom] + $width + [u well_space_ndiff] > [u well_edge]} {
            error "arrange: pull-down width [expr {$width / 200.0}] reaches the n-well at [dict get $device name]"
        }
    }
    set path_count [expr {[llength [dict get $rows up]] + [llength [dict get $rows down]]}]
    if {$path_count > 6} {
        error "arrange: $path_count sub-cells are more than the arrangement search takes"
    }
    return [list $rows $devices $sides $weights]
}

# The orientation of each sub-cell in variant number v: bit k flips the k-th
# sub-cell, pull-up sub-cells first.
proc axtune::arrange::variant_flips {rows variant} {
    set flips [dict create]
    set bit 0
    foreach row {up down} {
        set index 0
        foreach path [dict get $rows $row] {
            dict set flips $row $index [expr {($variant >> $bit) & 1}]
            incr bit
            incr index
        }
    }
    return $flips
}

# The mirror image of an arrangement is as wide, so it counts with the side
# cost of whichever of the two keeps the pin plan better.
proc axtune::arrange::score {arrangement sides} {
    set cost [side_cost $arrangement $sides]
    set mirrored_cost [side_cost [mirrored $arrangement] $sides]
    return [list [dict get $arrangement width] [min $cost $mirrored_cost] [expr {$mirrored_cost < $cost}] \
        [dict get $arrangement right] [dict get $arrangement used]]
}

proc axtune::arrange::tracks_of {arrangement} {
    return [expr {[dict get $arrangement width] / [u width_grid]}]
}

# Depth-first search over the repairs, from the unrepaired arrangement of
# each orientation in turn. A state is an orientation with its columns,
# clearances and port choices, and each state is taken once, whatever the
# order of the repairs that reached it. Every state placed is a node. A state
# as wide as the best arrangement found so far, in whole tracks, is cut,
# since a repair never narrows a cell. The search stops at the first
# arrangement within the area bound, and after limit nodes. best_tracks is
# the width of the greedy result, or "" when it was refused. Returns run,
# nodes, complete (0 when the limit stopped it), limit and arrangement, the
# narrowest arrangement narrower than best_tracks, or "".
proc axtune::arrange::search {rows devices plan sides best_tracks limit} {
    check_limit $limit
    set ports [dict keys [dict get $plan pins]]
    set grid [u width_grid]
    set path_count [expr {[llength [dict get $rows up]] + [llength [dict get $rows down]]}]
    set seen [dict create]
    set nodes 0
    set complete 1
    set found ""
    set stack {}
    for {set variant [expr {2 ** $path_count - 1}]} {$variant >= 0} {incr variant -1} {
        set sequence [orient $rows [variant_flips $rows $variant]]
        set columns [share_columns [align $sequence $devices]]
        lappend stack [dict create variant $variant sequence $sequence columns $columns extras {} \
            port_choice [dict create]]
    }
    while {[llength $stack]} {
        set state [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        set key [state_key $state]
        if {[dict exists $seen $key]} {
            continue
        }
        if {$nodes >= $limit} {
            set complete 0
            break
        }
        dict set seen $key 1
        incr nodes
        if {[catch {place [dict get $state sequence] [dict get $state columns] $devices \
                [dict get $state extras] $ports} placement options]} {
            if {![string match {arrange: *} $placement]} {
                return -options $options $placement
            }
            continue
        }
        if {$best_tracks ne "" && [dict get $placement width] / $grid >= $best_tracks} {
            continue
        }
        # A refusal ends the branch as it ends a greedy choice; any other
        # error is a fault.
        if {[catch {route_placed [dict get $state sequence] $placement $devices $plan \
                [dict get $state port_choice]} attempt options]} {
            if {![regexp {^(channel|arrange): } $attempt]} {
                return -options $options $attempt
            }
            continue
        }
        if {[dict get $attempt status] eq "routed"} {
            set found [dict merge [dict get $attempt arrangement] [dict create variant [dict get $state variant]]]
            set best_tracks [tracks_of $found]
            dict set found mirror [lindex [score $found $sides] 2]
            if {![dict get [width_check $found $plan] over]} {
                break
            }
            continue
        }

        # CHILDREN
        # The repairs are taken in their sorted order, so that the order in
        # which the refusal listed them does not matter.
        set children {}
        foreach repair [lsort -dictionary [repairs $attempt]] {
            lassign [apply_repair $repair [dict get $state columns] [dict get $state extras] \
                [dict get $state port_choice]] columns extras port_choice
            lappend children [dict replace $state columns $columns extras $extras port_choice $port_choice]
        }
        lappend stack {*}[lreverse $children]
    }
    return [dict create run 1 nodes $nodes complete $complete limit $limit arrangement $found]
}

# A state as the same key whatever the order of the repairs that made it.
proc axtune::arrange::state_key {state} {
    set choices {}
    foreach port [lsort [dict keys [dict get $state port_choice]]] {
        lappend choices $port [dict get $state port_choice $port]
    }
    return [list [dict get $state variant] [dict get $state columns] [lsort -unique [dict get $state extras]] $choices]
}

# The report line of the search.
proc axtune::arrange::search_line {cell arrangement bound} {
    set search [dict get $arrangement search]
    if {![dict get $search run]} {
        return "$cell arrangement search not run, as the greedy choice is within the area bound"
    }
    set tracks [tracks_of $arrangement]
    set line "$cell arrangement search [dict get $search nodes] nodes of [dict get $search limit]"
    if {![dict get $search complete]} {
        return "$line, stopped at the node limit, keeps the narrowest arrangement found, $tracks tracks"
    }
    if {$tracks <= $bound} {
        return "$line, complete, stopped at the first arrangement within the area bound, $tracks tracks"
    }
    return "$line, complete, none narrower than $tracks tracks"
}

# CPU TIME

# The CPU seconds, user and system, that this process has used, from the
# text of /proc/self/stat and the clock ticks a second.
proc axtune::arrange::cpu_seconds {{stat ""} {ticks ""}} {
    if {$stat eq ""} {
        set channel [open /proc/self/stat]
        set stat [read $channel]
        close $channel
    }
    if {$ticks eq ""} {
        set ticks [exec getconf CLK_TCK]
    }
    # The command name may hold spaces and parentheses, so the fields are
    # read after its last closing parenthesis.
    set end [string last ")" $stat]
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$end + 1}] end]]
    if {$end < 0 || [llength $fields] < 13} {
        error "arrange: no CPU times in the process status '[string range $stat 0 80]'"
    }
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]
            || ![string is integer -strict $ticks] || $ticks < 1} {
        error "arrange: the process status gives CPU times '$user' and '$system' at '$ticks' ticks a second"
    }
    return [expr {($user + $system) / double($ticks)}]
}

# Ports planned on the left should lie left and those on the right should lie
# right. The cost is the sum of the port x positions, negated for right-side
# ports, so of two equally wide arrangements the one that keeps the pin plan
# better has the lower cost.
proc axtune::arrange::side_cost {arrangement sides} {
    set cost 0
    dict for {port x} [dict get $arrangement ports] {
        switch -- [dict get $sides $port] {
            left {incr cost $x}
            right {incr cost [expr {-$x}]}
        }
    }
    return $cost
}

# The ports of an arrangement as drawn: reflected about the middle of the
# cell when the arrangement is mirrored.
proc axtune::arrange::port_positions {arrangement} {
    if {![dict exists $arrangement mirror] || ![dict get $arrangement mirror]} {
        return [dict get $arrangement ports]
    }
    return [dict get [mirrored $arrangement] ports]
}

proc axtune::arrange::mirrored {arrangement} {
    set width [dict get $arrangement width]
    set ports [dict create]
    dict for {port x} [dict get $arrangement ports] {
        dict set ports $port [expr {$width - $x}]
    }
    return [dict replace $arrangement ports $ports]
}

# True when the first score list is smaller, key by key.
proc axtune::arrange::better {score best} {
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

# AREA BOUND

# The bound is the hd neighbour's width in whole tracks, compared as a whole
# number so that a cell exactly as wide as its neighbour is within it.
proc axtune::arrange::width_check {arrangement plan} {
    set grid [u width_grid]
    set width [dict get $arrangement width]
    if {$width % $grid} {
        error "arrange: width $width is not a whole number of $grid unit tracks"
    }
    set tracks [expr {$width / $grid}]
    set bound [dict get $plan area_bound]
    return [dict create tracks $tracks bound $bound over [max 0 [expr {$tracks - $bound}]]]
}

proc axtune::arrange::bound_line {cell check} {
    set line "$cell area bound [dict get $check bound] tracks, [dict get $check tracks] used"
    if {[dict get $check over]} {
        return "$line, over by [dict get $check over]"
    }
    return "$line, within"
}

# ONE ARRANGEMENT

# Orients the sub-cells, aligns the gate columns, and then places and routes
# until the channel router accepts. Each refusal names the shapes that are too
# close. A shared column of two nets in the refusal is split; otherwise the
# pair of shapes whose clearance costs least is moved apart, or a port pin
# moves to its next track. Every repair removes one conflict for good, so the
# rounds are capped by count.
proc axtune::arrange::arrange {rows flips devices plan} {
    set sequence [orient $rows $flips]
    set columns [share_columns [align $sequence $devices]]
    set extras {}
    set port_choice [dict create]
    set rounds [expr {4 * [llength $devices] + 8}]
    for {set round 0} {$round < $rounds} {incr round} {
        set attempt [try_route $sequence $columns $devices $plan $extras $port_choice]
        if {[dict get $attempt status] eq "routed"} {
            return [dict get $attempt arrangement]
        }
        set repairs [repairs $attempt]
        if {![llength $repairs]} {
            error [dict get $attempt message]
        }
        # Of the repairs that place, take the one that leaves the cell narrowest.
        set trials {}
        foreach repair $repairs {
            set trial [apply_repair $repair $columns $extras $port_choice]
            lassign $trial trial_columns trial_extras
            if {[catch {place $sequence $trial_columns $devices $trial_extras [dict keys [dict get $plan pins]]} placement]} {
                if {![string match {arrange: *} $placement]} {
                    error $placement
                }
                continue
            }
            lappend trials [list [dict get $placement right] $trial]
        }
        if {![llength $trials]} {
            error "[dict get $attempt message]; no move apart places"
        }
        lassign [narrowest $trials] columns extras port_choice
    }
    error "arrange: the channel still refuses after $rounds repairs"
}

# The trial of the least drawn width, from a list of {width trial}; the
# first of equal ones.
proc axtune::arrange::narrowest {trials} {
    set best ""
    foreach entry $trials {
        lassign $entry width trial
        if {$best eq "" || $width < $best_width} {
            set best $trial
            set best_width $width
        }
    }
    return $best
}

proc axtune::arrange::orient {rows flips} {
    set sequence [dict create]
    foreach row {up down} {
        set gates {}
        set index 0
        dict set sequence $row paths {}
        foreach path [dict get $rows $row] {
            if {[dict get $flips $row $index]} {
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
            dict set sequence $row paths $index [dict create nodes $nodes edges $edges]
            set position 0
            foreach edge $edges {
                lappend gates [list $index $position $edge]
                incr position
            }
            incr index
        }
        dict set sequence $row gates $gates
    }
    return $sequence
}

proc axtune::arrange::align {sequence devices} {
    set nets [dict create up {} down {}]
    foreach row {up down} {
        foreach gate [dict get $sequence $row gates] {
            dict lappend nets $row [dict get $devices [lindex $gate 2] gate]
        }
    }
    return [axtune::order::align [dict get $nets up] [dict get $nets down]]
}

# SHARED COLUMNS

# Two neighbouring columns that each hold one gate, one in each row, become
# one column of two nets with its poly cut in the channel.
proc axtune::arrange::share_columns {columns} {
    set result {}
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] up down
        if {$i + 1 < $count} {
            lassign [lindex $columns [expr {$i + 1}]] next_up next_down
            if {$up >= 0 && $down < 0 && $next_up < 0 && $next_down >= 0} {
                lappend result [list $up $next_down]
                incr i
                continue
            }
            if {$up < 0 && $down >= 0 && $next_up >= 0 && $next_down < 0} {
                lappend result [list $next_up $down]
                incr i
                continue
            }
        }
        lappend result [list $up $down]
    }
    return $result
}

# Splits the shared column at index into its two gates, each in its own
# column, the pull-up gate first.
proc axtune::arrange::split_column {columns index} {
    lassign [lindex $columns $index] up down
    return [lreplace $columns $index $index [list $up -1] [list -1 $down]]
}

# PLACEMENT

# Positions every gate column and contacted node by the longest path over
# the rule distances and the clearances added by repairs. Each constraint is
# {from to distance kind}; the kinds are the lines of the width breakdown.
# A node is contacted at a sub-cell end, on a supply or a port, or where its
# net reaches anything else.
proc axtune::arrange::place {sequence columns devices extras {ports {}}} {
    set constraints {}
    set column_of [dict create]
    set index 0
    foreach column $columns {
        lassign $column up down
        foreach row {up down} gate_index [list $up $down] {
            if {$gate_index >= 0} {
                set edge [lindex [lindex [dict get $sequence $row gates] $gate_index] 2]
                dict set column_of $edge $index
            }
        }
        incr index
    }
    set length_of [dict create]
    dict for {edge column} $column_of {
        dict set length_of $edge [axtune::template::units [dict get $devices $edge l]]
    }
    set column_length [dict create]
    dict for {edge column} $column_of {
        set length [dict get $length_of $edge]
        if {![dict exists $column_length $column] || [dict get $column_length $column] < $length} {
            dict set column_length $column $length
        }
    }

    set uses [net_uses $sequence $devices]
    set nodes {}
    foreach row {up down} {
        set previous_end ""
        dict for {path_index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            set vertices [dict get $path nodes]
            set count [llength $edges]
            for {set k 0} {$k <= $count} {incr k} {
                set net [lindex $vertices $k]
                set item [list node $row $path_index $k]
                set left [expr {$k > 0 ? [lindex $edges [expr {$k - 1}]] : ""}]
                set right [expr {$k < $count ? [lindex $edges $k] : ""}]
                set contacted [expr {$k == 0 || $k == $count || $net in [supplies]
                    || $net in $ports || [dict get $uses $net] > 1}]
                set widths {}
                foreach edge [list $left $right] {
                    if {$edge ne ""} {
                        lappend widths [dict get $devices $edge w]
                    }
                }
                lappend nodes [dict create item $item row $row path $path_index index $k net $net \
                    left $left right $right contacted $contacted width [min {*}$widths] \
                    end [expr {$k == 0 || $k == $count}]]
                if {$k == 0} {
                    if {$previous_end eq ""} {
                        lappend constraints [list side $item [end_margin] end_margins]
                    } else {
                        lappend constraints [list $previous_end $item [break_distance] diffusion_breaks]
                    }
                }
                if {$k == $count} {
                    lappend constraints [list $item right [end_margin] end_margins]
                    set previous_end $item
                }
                if {$contacted} {
                    if {$left ne ""} {
                        lappend constraints [list [list column [dict get $column_of $left]] $item \
                            [contact_reach [dict get $length_of $left]] contacts]
                    }
                    if {$right ne ""} {
                        lappend constraints [list $item [list column [dict get $column_of $right]] \
                            [contact_reach [dict get $length_of $right]] contacts]
                    }
                }
                if {$left ne "" && $right ne ""} {
                    set from [list column [dict get $column_of $left]]
                    set to [list column [dict get $column_of $right]]
                    set left_length [dict get $length_of $left]
                    set right_length [dict get $length_of $right]
                    if {[dict get $devices $left w] != [dict get $devices $right w]} {
                        lappend constraints [list $from $to [step_distance $left_length $right_length] width_changes]
                    } elseif {!$contacted} {
                        lappend constraints [list $from $to [stack_distance $left_length $right_length] uncontacted_nodes]
                    }
                }
            }
        }
    }
    # Column pitch comes after the row distances, so that a tie counts as
    # the row's own kind in the breakdown.
    for {set c 1} {$c < [llength $columns]} {incr c} {
        set previous [expr {$c - 1}]
        lappend constraints [list [list column $previous] [list column $c] \
            [stack_distance [dict get $column_length $previous] [dict get $column_length $c]] gate_pitches]
    }
    foreach extra $extras {
        lassign $extra from to distance
        lappend constraints [list $from $to $distance channel_clearances]
    }

    # LONGEST PATH
    # Every rule constraint runs left to right. Clearances may not, and a
    # cycle among them keeps raising positions, which the count cap catches.
    set x [dict create side 0]
    set why [dict create]
    set items [llength $constraints]
    set changed 1
    for {set sweep 0} {$changed && $sweep <= $items + 1} {incr sweep} {
        set changed 0
        foreach constraint $constraints {
            lassign $constraint from to distance kind
            if {![dict exists $x $from]} {
                continue
            }
            set value [expr {[dict get $x $from] + $distance}]
            if {![dict exists $x $to] || [dict get $x $to] < $value} {
                dict set x $to $value
                dict set why $to [list $from $kind $distance]
                set changed 1
            }
        }
    }
    if {$changed} {
        error "arrange: the clearances between shapes form a loop that no placement meets"
    }
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {![dict exists $x [list column $c]]} {
            error "arrange: gate column $c has no position"
        }
    }

    # BREAKDOWN
    set right [dict get $x right]
    set width [expr {[ceiling_division $right [u width_grid]] * [u width_grid]}]
    set breakdown [dict create gate_pitches 0 contacts 0 width_changes 0 uncontacted_nodes 0 \
        diffusion_breaks 0 end_margins 0 channel_clearances 0 rounding [expr {$width - $right}]]
    # A clearance counts only its excess over the rule distance it replaces.
    set rule_distance [dict create]
    foreach constraint $constraints {
        lassign $constraint from to distance kind
        if {$kind ne "channel_clearances"} {
            set key [list $from $to]
            if {![dict exists $rule_distance $key] || [lindex [dict get $rule_distance $key] 0] < $distance} {
                dict set rule_distance $key [list $distance $kind]
            }
        }
    }
    set item right
    while {$item ne "side"} {
        lassign [dict get $why $item] from kind distance
        if {$kind eq "channel_clearances" && [dict exists $rule_distance [list $from $item]]} {
            lassign [dict get $rule_distance [list $from $item]] rule rule_kind
            dict incr breakdown $rule_kind $rule
            incr distance -$rule
        }
        dict incr breakdown $kind $distance
        set item $from
    }

    set gate_position [dict create]
    dict for {edge column} $column_of {
        dict set gate_position $edge [dict get $x [list column $column]]
    }
    set placed_nodes {}
    foreach node $nodes {
        set contact ""
        if {[dict get $node contacted]} {
            set contact [dict get $x [dict get $node item]]
        }
        dict set node contact $contact
        lappend placed_nodes $node
    }
    set column_list {}
    set c 0
    foreach column $columns {
        lappend column_list [list [dict get $x [list column $c]] {*}$column]
        incr c
    }
    return [dict create right $right width $width breakdown $breakdown positions $x \
        gate_position $gate_position nodes $placed_nodes columns $column_list column_of $column_of]
}

proc axtune::arrange::ceiling_division {numerator denominator} {
    return [expr {($numerator + $denominator - 1) / $denominator}]
}

proc axtune::arrange::net_uses {sequence devices} {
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
    return $uses
}

# CHANNEL PINS

proc axtune::arrange::channel_pins {sequence placement devices} {
    set pins {}
    set spill_blocked {}
    foreach node [dict get $placement nodes] {
        set column [dict get $node contact]
        if {$column eq ""} {
            continue
        }
        set net [dict get $node net]
        if {[dict get $node row] eq "up"} {
            lappend spill_blocked [list $column $net]
        }
        if {$net in [supplies]} {
            continue
        }
        set side [expr {[dict get $node row] eq "up" ? "top" : "bottom"}]
        lappend pins [dict create net $net column $column side $side kind contact item [dict get $node item]]
    }
    set index 0
    foreach column [dict get $placement columns] {
        lassign $column position up_index down_index
        set gates [dict create]
        foreach row {up down} gate_index [list $up_index $down_index] {
            if {$gate_index >= 0} {
                set edge [lindex [lindex [dict get $sequence $row gates] $gate_index] 2]
                dict set gates $row $edge
            }
        }
        set item [list column $index]
        set nets {}
        dict for {row edge} $gates {
            lappend nets [dict get $devices $edge gate]
        }
        if {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} {
            set length [max {*}[lmap edge [dict values $gates] {axtune::template::units [dict get $devices $edge l]}]]
            lappend pins [dict create net [lindex $nets 0] column $position side both kind gate \
                item $item reach_line [line_reach $length]]
        } else {
            dict for {row edge} $gates {
                set side [expr {$row eq "up" ? "top" : "bottom"}]
                lappend pins [dict create net [dict get $devices $edge gate] column $position side $side \
                    kind gate item $item reach_line [line_reach [axtune::template::units [dict get $devices $edge l]]]]
            }
        }
        incr index
    }
    return [list $pins $spill_blocked]
}

# Each signal port gets a point pin on a bus track, by its choice among the
# tracks inside the cell, nearest to one of its net's pins first.
proc axtune::arrange::port_pins {pins plan width port_choice} {
    set result {}
    set track_count [expr {$width / [u width_grid]}]
    dict for {port attributes} [dict get $plan pins] {
        if {[dict get $attributes direction] in {power ground}} {
            continue
        }
        set columns {}
        foreach pin $pins {
            if {[dict get $pin net] eq $port} {
                lappend columns [dict get $pin column]
            }
        }
        if {![llength $columns]} {
            error "arrange: port $port reaches no device"
        }
        set side [dict get $attributes side]
        set candidates {}
        for {set k 0} {$k < $track_count} {incr k} {
            set x [track_x $k]
            set distance [min {*}[lmap column $columns {expr {abs($column - $x)}}]]
            set tie [expr {$side eq "right" ? -$x : $x}]
            lappend candidates [list $distance $tie $x]
        }
        set candidates [lsort -integer -index 1 $candidates]
        set candidates [lsort -integer -index 0 $candidates]
        set choice [expr {[dict exists $port_choice $port] ? [dict get $port_choice $port] : 0}]
        if {$choice >= [llength $candidates]} {
            error "arrange: port $port has no bus track left"
        }
        lappend result [dict create net $port column [lindex $candidates $choice 2] side both kind point \
            item [list port $port]]
    }
    return $result
}

# ROUTING

proc axtune::arrange::try_route {sequence columns devices plan extras port_choice} {
    set placement [place $sequence $columns $devices $extras [dict keys [dict get $plan pins]]]
    return [route_placed $sequence $placement $devices $plan $port_choice]
}

proc axtune::arrange::route_placed {sequence placement devices plan port_choice} {
    lassign [channel_pins $sequence $placement $devices] pins spill_blocked
    if {[catch {port_pins $pins $plan [dict get $placement width] $port_choice} port_list]} {
        return [dict create status refused message $port_list causes {} pins $pins placement $placement]
    }
    set pins [concat $pins $port_list]
    set tracks [channel_tracks $devices]
    lassign $tracks track_ys down_top up_bottom
    set track_blocked [track_blockage $sequence $placement $devices $track_ys]
    # The left-edge packing depends on the direction it sweeps in, while the
    # conflicts between shapes do not. Where it spills, the same pins are
    # swept from the right, mirrored, and the tracks found hold for both.
    set width [dict get $placement width]
    set refusal ""
    foreach mirrored {0 1} {
        set route_pins $pins
        set blocked $spill_blocked
        set stretches $track_blocked
        if {$mirrored} {
            set route_pins [lmap pin $pins {dict set pin column [expr {$width - [dict get $pin column]}]}]
            set blocked [lmap entry $spill_blocked {list [expr {$width - [lindex $entry 0]}] [lindex $entry 1]}]
            set stretches [lmap entry $track_blocked {
                lassign $entry track from to
                list $track [expr {$width - $to}] [expr {$width - $from}]
            }]
        }
        set route_options [dict merge [channel_options $blocked] [dict create track_blocked $stretches]]
        set code [catch {axtune::channel::route $route_pins [llength $track_ys] $route_options} \
            routing options]
        if {$code} {
            set error_code [dict get $options -errorcode]
            if {[lrange $error_code 0 1] ne {AXTUNE CHANNEL}} {
                return -options $options $routing
            }
            if {[lindex $error_code 2] in {MEET CYCLE}} {
                return [dict create status refused message $routing causes [lindex $error_code 3] \
                    pins $pins placement $placement]
            }
            if {$refusal eq ""} {
                set refusal $routing
                set refusal_causes [lindex $error_code 3]
            }
            continue
        }
        set unreachable ""
        foreach net [dict get $routing spill] {
            foreach pin $pins {
                if {[dict get $pin net] eq $net && ([dict get $pin kind] ne "contact" || [dict get $pin side] ne "top")} {
                    set unreachable "arrange: spilled net $net has a pin that is not a pull-up contact,\
                        which the spill track cannot reach"
                }
            }
        }
        if {$unreachable eq ""} {
            set refusal ""
            break
        }
        if {$refusal eq ""} {
            set refusal $unreachable
            set refusal_causes [axtune::channel::longest_chain $route_pins $route_options]
        }
    }
    # An overflow names the pin pairs of its longest constraint chain, so
    # that the repairs can move one of them apart.
    if {$refusal ne ""} {
        return [dict create status refused causes $refusal_causes pins $pins placement $placement message $refusal]
    }
    set ports [dict create]
    foreach pin $port_list {
        dict set ports [dict get $pin net] [dict get $pin column]
    }
    set arrangement [dict merge $placement [dict create used [dict get $routing used] \
        sequence $sequence devices $devices pins $pins routing $routing track_ys $track_ys track_blocked $track_blocked \
        down_top $down_top up_bottom $up_bottom ports $ports]]
    return [dict create status routed arrangement $arrangement]
}

# Channel tracks keep the met1 pitch. They start where the widest devices
# of the pull-down row leave the pad clearance, as in a channel of uniform
# height, and go on at the same pitch into the room that narrower devices
# leave above and below. Wider devices block the tracks that come within
# the pad clearance of their diffusion, over its length.
proc axtune::arrange::channel_tracks {devices} {
    set widths [dict create up {} down {}]
    foreach edge [dict keys $devices] {
        set row [expr {[dict get $devices $edge model] eq [axtune::template::get pull_up_model] ? "up" : "down"}]
        dict lappend widths $row [axtune::template::units [dict get $devices $edge w]]
    }
    set down_top [expr {[u ndiff_bottom] + [max {*}[dict get $widths down]]}]
    set up_bottom [expr {[u pdiff_top] - [max {*}[dict get $widths up]]}]
    set lowest [expr {[u ndiff_bottom] + [min {*}[dict get $widths down]] + [u pad_clearance_n]}]
    set highest [expr {[u pdiff_top] - [min {*}[dict get $widths up]] - [u pad_clearance_p]}]
    set y [expr {$down_top + [u pad_clearance_n]}]
    while {$y - [u met1_pitch] >= $lowest} {
        incr y -[u met1_pitch]
    }
    set track_ys {}
    while {$y <= $highest} {
        lappend track_ys $y
        incr y [u met1_pitch]
    }
    return [list $track_ys $down_top $up_bottom]
}

# The stretches {track from to} of the channel tracks that wide devices
# block. A device's diffusion reaches from the gate before it to the gate
# after it, or past its end contact, and the stretch adds the pad clearance
# on both sides, as a pad must keep it from any diffusion.
proc axtune::arrange::track_blockage {sequence placement devices track_ys} {
    set end_reach [expr {[u contact_size] / 2 + [u diff_enclose_side]}]
    set gate_position [dict get $placement gate_position]
    set contact_of [dict create]
    foreach node [dict get $placement nodes] {
        dict set contact_of [list [dict get $node row] [dict get $node path] [dict get $node index]] [dict get $node contact]
    }
    set stretches {}
    foreach row {up down} {
        set clearance [expr {$row eq "up" ? [u pad_clearance_p] : [u pad_clearance_n]}]
        dict for {index path} [dict get $sequence $row paths] {
            set edges [dict get $path edges]
            set count [llength $edges]
            for {set k 0} {$k < $count} {incr k} {
                set edge [lindex $edges $k]
                set width [axtune::template::units [dict get $devices $edge w]]
                if {$row eq "up"} {
                    set edge_y [expr {[u pdiff_top] - $width}]
                } else {
                    set edge_y [expr {[u ndiff_bottom] + $width}]
                }
                if {$k == 0} {
                    set from [expr {[dict get $contact_of [list $row $index 0]] - $end_reach}]
                } else {
                    set from [dict get $gate_position [lindex $edges [expr {$k - 1}]]]
                }
                if {$k == $count - 1} {
                    set to [expr {[dict get $contact_of [list $row $index $count]] + $end_reach}]
                } else {
                    set to [dict get $gate_position [lindex $edges [expr {$k + 1}]]]
                }
                set track 0
                foreach y $track_ys {
                    if {($row eq "up" && $y > $edge_y - $clearance) || ($row eq "down" && $y < $edge_y + $clearance)} {
                        lappend stretches [list $track [expr {$from - $clearance}] [expr {$to + $clearance}]]
                    }
                    incr track
                }
            }
        }
    }
    return [lsort -unique $stretches]
}

# REPAIRS

# The moves that would remove one cause of a refusal, each as
# {split column}, {port name} or {clear from to distance}.
proc axtune::arrange::repairs {attempt} {
    set pins [dict get $attempt pins]
    set positions [dict get $attempt placement positions]
    set moves {}
    foreach cause [dict get $attempt causes] {
        lassign $cause first second layer
        set a [lindex $pins $first]
        set b [lindex $pins $second]
        set item_a [dict get $a item]
        set item_b [dict get $b item]
        if {$item_a eq $item_b} {
            if {[lindex $item_a 0] eq "column"} {
                lappend moves [list split [lindex $item_a 1]]
            }
            continue
        }
        foreach item [list $item_a $item_b] {
            if {[lindex $item 0] eq "port"} {
                lappend moves [list port [lindex $item 1]]
            }
        }
        if {[lindex $item_a 0] eq "port" || [lindex $item_b 0] eq "port"} {
            continue
        }
        switch -- $layer {
            li1 { set need [expr {[u li_width] + [u li_space]}] }
            landing { set need [expr {[landing_reach] + 1}] }
            pad { set need [expr {2 * [pad_half] + [u poly_space]}] }
            line {
                set need [expr {1 + max([dict get $a reach_line], [dict get $b reach_line])}]
            }
            default { continue }
        }
        if {[dict get $positions $item_a] <= [dict get $positions $item_b]} {
            lappend moves [list clear $item_a $item_b $need]
        } else {
            lappend moves [list clear $item_b $item_a $need]
        }
    }
    return [lsort -unique $moves]
}

proc axtune::arrange::apply_repair {repair columns extras port_choice} {
    switch -- [lindex $repair 0] {
        split {
            set columns [split_column $columns [lindex $repair 1]]
            # Column numbers after the split move up by one.
            set extras [lmap extra $extras {renumber $extra [lindex $repair 1]}]
        }
        port {
            set port [lindex $repair 1]
            dict incr port_choice $port
        }
        clear {
            lappend extras [lrange $repair 1 3]
        }
        default {
            error "arrange: '$repair' is no repair"
        }
    }
    return [list $columns $extras $port_choice]
}

proc axtune::arrange::renumber {extra split} {
    lassign $extra from to distance
    set result {}
    foreach item [list $from $to] {
        if {[lindex $item 0] eq "column" && [lindex $item 1] > $split} {
            set item [list column [expr {[lindex $item 1] + 1}]]
        }
        lappend result $item
    }
    return [list {*}$result $distance]
}
