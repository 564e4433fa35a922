namespace eval axtune::size {
    namespace path {::tcl::mathfunc}
    # Widths and lengths are whole nanometres inside the search, so that the
    # grids and the comparisons of points are exact.
    variable ladder {150 160 170 180 200 250 360 600}
    variable minimum_finger 420
    # The widest finger that each row holds: a pfet finger inside the n-well
    # and an nfet finger clear of it, from the slice template's rows.
    variable maximum_finger {pfet 1620 nfet 1460}
    variable first_step 160
    variable last_step 10
    variable first_stride 2
    variable delay_limit 1.10
    variable round_cap 30
    variable area_weight 0.1
}

# UNITS

proc axtune::size::nm {um} {
    return [expr {round($um * 1000)}]
}

proc axtune::size::um {nm} {
    return [expr {$nm / 1000.0}]
}

proc axtune::size::is_number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 1.0}} product]
        && $product == $product && abs($product) < 1e300}]
}

# GROUPS AND POINTS

# Each group is type (nfet or pfet), row (up or down) and maximum, the
# largest W in um that the caller allows.
proc axtune::size::check_groups {groups} {
    variable minimum_finger
    if {[catch {dict size $groups} count] || $count == 0} {
        error "size: the groups '$groups' are not a dict of group and its description"
    }
    dict for {group description} $groups {
        if {[catch {dict size $description}]} {
            error "size: group $group is described as '$description', not a dict"
        }
        foreach field {type row maximum} {
            if {![dict exists $description $field]} {
                error "size: group $group has no $field"
            }
        }
        if {[dict get $description type] ni {nfet pfet}} {
            error "size: group $group has the type '[dict get $description type]', not nfet or pfet"
        }
        if {[dict get $description row] ni {up down}} {
            error "size: group $group has the row '[dict get $description row]', not up or down"
        }
        set maximum [dict get $description maximum]
        if {![is_number $maximum] || [nm $maximum] < $minimum_finger} {
            error "size: group $group has the maximum W '$maximum'"
        }
    }
}

# The sizes of one group as whole nanometres and a finger count.
proc axtune::size::sizes {point group} {
    set sizes [dict get $point $group]
    return [list [nm [dict get $sizes w]] [nm [dict get $sizes l]] [dict get $sizes fingers]]
}

proc axtune::size::with {point group w l fingers} {
    dict set point $group [dict create w [um $w] l [um $l] fingers $fingers]
    return $point
}

proc axtune::size::key {point} {
    set parts {}
    foreach group [dict keys $point] {
        lappend parts {*}[sizes $point $group]
    }
    return $parts
}

# Why a point cannot be sized, or "" when it can.
proc axtune::size::problem {groups point} {
    variable ladder
    variable minimum_finger
    variable maximum_finger
    dict for {group description} $groups {
        lassign [sizes $point $group] w l fingers
        if {$w % 10} {
            return "$group W [um $w] is off the 0.01 um grid"
        }
        if {$w > [nm [dict get $description maximum]]} {
            return "$group W [um $w] is over its maximum [dict get $description maximum]"
        }
        if {$w % (5 * $fingers)} {
            return "$group W [um $w] in $fingers fingers is off the 0.005 um finger grid"
        }
        if {$w / $fingers < $minimum_finger} {
            return "$group finger W [um [expr {$w / $fingers}]] is under [um $minimum_finger]"
        }
        set widest [dict get $maximum_finger [dict get $description type]]
        if {$w > $widest * $fingers} {
            return "$group finger W [um [expr {$w / $fingers}]] is over the row's [um $widest]"
        }
        if {$l ni $ladder} {
            return "$group L [um $l] is off the ladder"
        }
    }
    return ""
}

# The start point in its canonical form. It must hold every group and be a
# point that the search could propose.
proc axtune::size::check_start {groups start} {
    if {[catch {dict size $start}]} {
        error "size: the start point '$start' is not a dict"
    }
    set point [dict create]
    dict for {group description} $groups {
        if {![dict exists $start $group]} {
            error "size: the start point has no group $group"
        }
        set sizes [dict get $start $group]
        if {[catch {dict size $sizes}] || ![dict exists $sizes w] || ![dict exists $sizes l]
                || ![dict exists $sizes fingers]} {
            error "size: the start point gives $group as '$sizes', not w, l and fingers"
        }
        set w [dict get $sizes w]
        set l [dict get $sizes l]
        set fingers [dict get $sizes fingers]
        if {![is_number $w] || ![is_number $l] || ![string is integer -strict $fingers] || $fingers < 1} {
            error "size: the start point gives $group as '$sizes'"
        }
        set point [with $point $group [nm $w] [nm $l] [expr {int($fingers)}]]
    }
    foreach group [dict keys $start] {
        if {![dict exists $groups $group]} {
            error "size: the start point has the group $group, which is not sized"
        }
    }
    set reason [problem $groups $point]
    if {$reason ne ""} {
        error "size: the start point cannot be sized, $reason"
    }
    return $point
}

# DEVICE MAP

# The caller's map, type to L to finger W to corner to current, keyed in
# whole nanometres. Every entry must give the same corners.
proc axtune::size::normalise_map {map} {
    set result [dict create]
    set corners ""
    if {[catch {
        dict for {type by_l} $map {
            dict for {l by_w} $by_l {
                dict for {w currents} $by_w {
                    if {![is_number $l] || ![is_number $w]} {
                        error "size: the device map has $type at L '$l' and W '$w'"
                    }
                    dict for {corner current} $currents {
                        if {![is_number $current]} {
                            error "size: the device map has the current '$current' at $type L $l W $w $corner"
                        }
                    }
                    if {$corners eq ""} {
                        set corners [lsort [dict keys $currents]]
                    } elseif {[lsort [dict keys $currents]] ne $corners} {
                        error "size: the device map gives the corners [dict keys $currents] at $type L $l W $w,\
                            not $corners"
                    }
                    dict set result $type [nm $l] [nm $w] $currents
                }
            }
        }
    } message]} {
        if {[string match "size: *" $message]} {
            error $message
        }
        error "size: the device map is not a dict of type, L, W and corner currents"
    }
    return $result
}

# The nearest finger W below and above the group's own, at its L, at which
# one finger leaks less than now at every corner. Only finger Ws that give a
# point the search could propose count. A finger W that the map does not
# hold has no bin edges.
proc axtune::size::bin_edges {groups point group map} {
    lassign [sizes $point $group] w l fingers
    set type [dict get $groups $group type]
    set finger [expr {$w / $fingers}]
    if {![dict exists $map $type $l $finger]} {
        return {{} {}}
    }
    set now [dict get $map $type $l $finger]
    set below ""
    set above ""
    foreach other [lsort -integer [dict keys [dict get $map $type $l]]] {
        if {$other == $finger || ($other > $finger && $above ne "")} {
            continue
        }
        set less 1
        dict for {corner current} $now {
            if {!([dict get $map $type $l $other $corner] < $current)} {
                set less 0
            }
        }
        if {!$less || [problem $groups [with $point $group [expr {$other * $fingers}] $l $fingers]] ne ""} {
            continue
        }
        if {$other < $finger} {
            set below $other
        } else {
            set above $other
        }
    }
    return [list $below $above]
}

# MOVES

proc axtune::size::ladder_at {index} {
    variable ladder
    if {$index < 0 || $index >= [llength $ladder]} {
        return 0
    }
    return [lindex $ladder $index]
}

# The rows in the order in which the groups first name them.
proc axtune::size::rows {groups} {
    set rows {}
    dict for {group description} $groups {
        if {[dict get $description row] ni $rows} {
            lappend rows [dict get $description row]
        }
    }
    return $rows
}

# The moves of one round from a point in their fixed order, each as {group
# kind point}, with the group "row" for a row move. Moves to a point that
# cannot be sized or back to the point itself are left out. The search also
# leaves out the points it has already evaluated.
proc axtune::size::moves {groups point steps map first} {
    variable ladder
    set moves {}
    dict for {group description} $groups {
        lassign [sizes $point $group] w l fingers
        set index [lsearch -exact $ladder $l]
        set step [dict get $steps $group w_step]
        set stride [dict get $steps $group l_stride]
        lappend moves [list $group w_up [with $point $group [expr {$w + $step}] $l $fingers]]
        lappend moves [list $group w_down [with $point $group [expr {$w - $step}] $l $fingers]]
        lappend moves [list $group l_up [with $point $group $w [ladder_at [expr {$index + $stride}]] $fingers]]
        lappend moves [list $group l_down [with $point $group $w [ladder_at [expr {$index - $stride}]] $fingers]]
        lappend moves [list $group l_up_w_up \
            [with $point $group [expr {$w + $step}] [ladder_at [expr {$index + 1}]] $fingers]]
        lassign [bin_edges $groups $point $group $map] below above
        if {$below ne ""} {
            lappend moves [list $group bin_below [with $point $group [expr {$below * $fingers}] $l $fingers]]
        }
        if {$above ne ""} {
            lappend moves [list $group bin_above [with $point $group [expr {$above * $fingers}] $l $fingers]]
        }
        lappend moves [list $group finger_more [with $point $group [split_width $w [expr {$fingers + 1}]] $l \
            [expr {$fingers + 1}]]]
        if {$fingers > 1} {
            lappend moves [list $group finger_less [with $point $group [split_width $w [expr {$fingers - 1}]] $l \
                [expr {$fingers - 1}]]]
        }
    }

    # ROW MOVES
    # A row takes the widest finger of its groups, since the finger W is the
    # height of the diffusion and a change of height in a row costs width.
    foreach row [rows $groups] {
        set widest 0
        dict for {group description} $groups {
            if {[dict get $description row] eq $row} {
                lassign [sizes $point $group] w l fingers
                set widest [expr {max($widest, $w / $fingers)}]
            }
        }
        set moved $point
        dict for {group description} $groups {
            if {[dict get $description row] eq $row} {
                lassign [sizes $point $group] w l fingers
                set moved [with $moved $group [expr {$widest * $fingers}] $l $fingers]
            }
        }
        lappend moves [list row $row $moved]
    }

    # FIRST ROUND
    if {$first} {
        dict for {group description} $groups {
            lassign [sizes $point $group] w l fingers
            lappend moves [list $group two_fingers [with $point $group 840 $l 2]]
            lappend moves [list $group l_0.17 [with $point $group $w 170 $fingers]]
            lappend moves [list $group l_0.25 [with $point $group $w 250 $fingers]]
        }
    }

    set here [key $point]
    set valid {}
    foreach move $moves {
        set moved [lindex $move 2]
        if {[key $moved] ne $here && [problem $groups $moved] eq ""} {
            lappend valid $move
        }
    }
    return $valid
}

# The W nearest w, the lower of two at one distance, that is on the 0.01 um
# grid and splits into fingers on the 0.005 um grid, so that a finger move
# keeps the group's total W where it can.
proc axtune::size::split_width {w fingers} {
    set grid 10
    while {$grid % (5 * $fingers)} {
        incr grid 10
    }
    set below [expr {$w / $grid * $grid}]
    set above [expr {$below + $grid}]
    return [expr {$w - $below <= $above - $w ? $below : $above}]
}

# JUDGEMENT

# The delay bound of a corner with the disagreement d of its deck. A deck
# that reads faster than the loop gives no slack.
proc axtune::size::bound {d} {
    variable delay_limit
    return [expr {$delay_limit / (1 + max(0, $d))}]
}

proc axtune::size::check_corners {result figure disagreement} {
    set ratios [dict get $result $figure]
    if {[catch {dict size $ratios}]} {
        error "size: the $figure ratios '$ratios' are not a dict of corner and ratio"
    }
    dict for {corner d} $disagreement {
        if {![dict exists $ratios $corner]} {
            error "size: the result has no $figure ratio at $corner"
        }
        set ratio [dict get $ratios $corner]
        if {![is_number $ratio] || $ratio < 0} {
            error "size: the $figure ratio at $corner is '$ratio'"
        }
    }
    dict for {corner ratio} $ratios {
        if {![dict exists $disagreement $corner]} {
            error "size: the result has a $figure ratio at $corner, a corner without a disagreement d"
        }
    }
}

# Checks one result of the evaluator and judges it against the delay bounds
# and the area bound. Returns class (0 for a point judged on its figures, 1
# for one that the evaluator marked infeasible, 2 for a refused point),
# excess, objective and the result with feasible and reason as judged.
proc axtune::size::judge {result disagreement area} {
    variable area_weight
    if {[catch {dict size $result}]} {
        error "size: the result '$result' is not a dict"
    }

    # REFUSED POINTS
    if {[dict exists $result refused]} {
        set refused [dict get $result refused]
        if {$refused ni {0 1}} {
            error "size: the result has refused '$refused'"
        }
        if {$refused} {
            if {![dict exists $result reason] || [string trim [dict get $result reason]] eq ""} {
                error "size: a refused point has no reason"
            }
            dict set result feasible 0
            # A point refused over the area bound still tells phase 1 how far
            # over it is, so a cell that starts over the bound can move
            # towards it. Any other refused point, with no width or one
            # within the bound, ranks behind all of them.
            set excess Inf
            if {[dict exists $result tracks]} {
                set tracks [dict get $result tracks]
                if {![is_number $tracks] || $tracks < 0} {
                    error "size: the result has tracks '$tracks'"
                }
                if {$tracks > $area} {
                    set excess [expr {$area_weight * ($tracks - $area)}]
                }
            }
            return [dict create class 2 excess $excess objective "" result $result]
        }
    }

    # FIELDS
    foreach field {feasible reason leak delay tracks} {
        if {![dict exists $result $field]} {
            error "size: the result has no $field"
        }
    }
    set allowed [dict get $result feasible]
    if {$allowed ni {0 1}} {
        error "size: the result has feasible '$allowed'"
    }
    set reason [dict get $result reason]
    if {$allowed && $reason ne ""} {
        error "size: a feasible result gives the reason '$reason'"
    }
    if {!$allowed && [string trim $reason] eq ""} {
        error "size: an infeasible result has no reason"
    }
    check_corners $result leak $disagreement
    check_corners $result delay $disagreement
    set tracks [dict get $result tracks]
    if {![is_number $tracks] || $tracks < 0} {
        error "size: the result has tracks '$tracks'"
    }

    # BOUNDS
    set reasons [expr {$allowed ? {} : [list $reason]}]
    set excess 0.0
    dict for {corner d} $disagreement {
        set limit [bound $d]
        set ratio [dict get $result delay $corner]
        if {$ratio > $limit} {
            lappend reasons [format "delay ratio %.4f at %s over %.4f" $ratio $corner $limit]
        }
        set excess [expr {$excess + max(0.0, $ratio / $limit - 1)}]
    }
    if {$tracks > $area} {
        lappend reasons "$tracks tracks over $area"
        set excess [expr {$excess + $area_weight * ($tracks - $area)}]
    }
    set objective [objective [dict get $result leak]]
    dict set result feasible [expr {![llength $reasons]}]
    dict set result reason [join $reasons " and "]
    return [dict create class [expr {$allowed ? 0 : 1}] excess $excess objective $objective result $result]
}

# The objective of the leakage ratios of a point: the larger rounded to
# three decimals, then the smaller. Rounding keeps the order transitive,
# where a tolerance on the larger ratio would not.
proc axtune::size::objective {ratios} {
    set values [lsort -real [dict values $ratios]]
    return [list [format %.3f [lindex $values end]] [lindex $values 0]]
}

# RANKING

# Phase 1 ranks by the excess, with the points that the evaluator marked
# after the rest and refused points last. Among feasible points, which all
# have no excess, the lower objective ranks first.
proc axtune::size::rank {judgement} {
    if {[dict get $judgement class] == 2} {
        return [list 2 [dict get $judgement excess] 0 0]
    }
    set tail [expr {[dict get $judgement result feasible] ? [dict get $judgement objective] : {0 0}}]
    return [list [dict get $judgement class] [dict get $judgement excess] {*}$tail]
}

# True when the first list of numbers comes before the second, compared
# value by value.
proc axtune::size::lower {values others} {
    foreach value $values other $others {
        if {$value < $other} {
            return 1
        }
        if {$value > $other} {
            return 0
        }
    }
    return 0
}

# True when the candidate is strictly better than the reference in the
# phase. Phase 2 takes only feasible candidates, by the objective.
proc axtune::size::better {phase candidate reference} {
    if {$phase == 2} {
        return [expr {[dict get $candidate result feasible]
            && [lower [dict get $candidate objective] [dict get $reference objective]]}]
    }
    return [lower [rank $candidate] [rank $reference]]
}

# The order of the candidates of a round, the best first.
proc axtune::size::Compare {phase candidate other} {
    if {[better $phase $candidate $other]} {
        return -1
    }
    if {[better $phase $other $candidate]} {
        return 1
    }
    return 0
}

# SEARCH

proc axtune::size::kind_of {move} {
    switch -- $move {
        w_up - w_down {
            return w
        }
        l_up - l_down {
            return l
        }
    }
    return ""
}

proc axtune::size::ratio_text {ratios} {
    set words {}
    dict for {corner ratio} $ratios {
        lappend words $corner [format %.4f $ratio]
    }
    return [join $words " "]
}

proc axtune::size::progress {round phase entry evaluations accepted {cpu ""}} {
    set result [dict get $entry result]
    if {[dict get $entry class] == 2} {
        set figures "refused"
    } else {
        set figures "leak [ratio_text [dict get $result leak]], delay [ratio_text [dict get $result delay]]"
    }
    set move [expr {$accepted eq "" ? "no move accepted" : "accepted $accepted"}]
    set line "size round $round, phase $phase, $figures, $evaluations evaluations, $move"
    if {$cpu ne ""} {
        if {![is_number $cpu] || $cpu < 0} {
            error "size: the CPU time '$cpu' is not a number of seconds"
        }
        append line [format ", %.2f CPU-minutes" [expr {$cpu / 60.0}]]
    }
    return $line
}

# Evaluates the candidates of one round at the side states given and judges
# each result. An error of the evaluator or a result that cannot be read
# stops the search.
proc axtune::size::evaluate_round {evaluate batch round disagreement area sides} {
    if {![llength $batch]} {
        return {}
    }
    set points {}
    foreach move $batch {
        lappend points [lindex $move 2]
    }
    if {[catch {{*}$evaluate $points $sides} results]} {
        error "size: the evaluation of round $round failed: $results"
    }
    if {[catch {llength $results} count]} {
        error "size: the evaluation of round $round gave '$results', not a list of results"
    }
    if {$count != [llength $points]} {
        error "size: the evaluation of round $round gave $count results for [llength $points] points"
    }
    set entries {}
    foreach move $batch result $results {
        lassign $move group kind point
        set name [expr {$kind eq "" ? $group : "$group $kind"}]
        if {[catch {judge $result $disagreement $area} judgement]} {
            error "$judgement, in round $round at $name"
        }
        lappend entries [dict merge $judgement [dict create round $round move $name kind $kind point $point group $group]]
    }
    return $entries
}

proc axtune::size::public {entry} {
    return [dict create number [dict get $entry number] round [dict get $entry round] move [dict get $entry move] \
        point [dict get $entry point] result [dict get $entry result]]
}

# The side states of an accepted point, which the next round's evaluations
# are timed at. A point that gives none, such as a refused one, leaves the
# next round to time every side state.
proc axtune::size::sides_of {entry} {
    set result [dict get $entry result]
    return [expr {[dict exists $result sides] ? [dict get $result sides] : ""}]
}

# Sizes the groups from the start point. The evaluator is called as
# {*}$evaluate $points $sides and returns one result per point in order,
# each timed at the side states given, or at every side state when sides is
# "", when a measured result gives the slowest as sides. Options are -area
# (the area bound in tracks), -disagreement (corner to d), -map (the device
# map), -channel or -print for the progress lines, and -cpu, a command that
# gives the CPU seconds spent so far for those lines.
proc axtune::size::search {groups start evaluate args} {
    variable round_cap
    variable first_step
    variable last_step
    variable first_stride

    # OPTIONS
    set options [dict create -area "" -disagreement "" -map {} -channel stdout -print {} -cpu {}]
    if {[llength $args] % 2} {
        error "size: the options '$args' are not pairs of option and value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "size: unknown option $name, not one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set area [dict get $options -area]
    if {![is_number $area]} {
        error "size: the area bound '$area' is not a number of tracks"
    }
    set disagreement [dict get $options -disagreement]
    if {[catch {dict size $disagreement} count] || $count == 0} {
        error "size: the disagreement '$disagreement' is not a dict of corner and d"
    }
    dict for {corner d} $disagreement {
        if {![is_number $d]} {
            error "size: the disagreement at $corner is '$d'"
        }
    }
    set map [normalise_map [dict get $options -map]]
    check_groups $groups
    set start [check_start $groups $start]
    set print [dict get $options -print]
    set channel [dict get $options -channel]

    set steps [dict create]
    foreach group [dict keys $groups] {
        dict set steps $group [dict create w_step $first_step l_stride $first_stride]
    }
    set points {}
    set seen [dict create]
    set converged 0
    set round 0

    # START
    # The start is the first accepted point, so it is timed at every side
    # state before the first round's moves.
    dict set seen [key $start] 1
    set current [lindex [evaluate_round $evaluate [list [list start "" $start]] 1 $disagreement $area ""] 0]
    dict set current number [expr {[llength $points] + 1}]
    lappend points [public $current]

    while {$round < $round_cap} {
        incr round

        # CANDIDATES
        set batch {}
        foreach move [moves $groups [dict get $current point] $steps $map [expr {$round == 1}]] {
            set point_key [key [lindex $move 2]]
            if {![dict exists $seen $point_key]} {
                dict set seen $point_key 1
                lappend batch $move
            }
        }

        # EVALUATION
        set sides [sides_of $current]
        set entries {}
        foreach entry [evaluate_round $evaluate $batch $round $disagreement $area $sides] {
            dict set entry number [expr {[llength $points] + 1}]
            lappend points [public $entry]
            lappend entries $entry
        }

        # BEST CANDIDATE
        # The candidates better than the current point are tried from the
        # best, with ties in the moves' fixed order, since the sort is stable.
        set phase [expr {[dict get $current result feasible] ? 2 : 1}]
        set candidates {}
        set improved [dict create]
        foreach entry $entries {
            if {[better $phase $entry $current]} {
                dict set improved [dict get $entry group] [kind_of [dict get $entry kind]] 1
                lappend candidates $entry
            }
        }
        set candidates [lsort -command [list axtune::size::Compare $phase] $candidates]

        # ACCEPTANCE
        # Each candidate is timed at every side state before it is accepted.
        # In phase 2 one that fails a bound there stays in the record with
        # that reason, and in phase 1 one must still have less excess than
        # the current point, and otherwise the next one is tried.
        set accepted ""
        foreach candidate $candidates {
            set judged $candidate
            if {$sides ne "" && [dict get $candidate class] != 2} {
                set kind [string trim "[dict get $candidate kind] at every side state"]
                set move [list [dict get $candidate group] $kind [dict get $candidate point]]
                set judged [lindex [evaluate_round $evaluate [list $move] $round $disagreement $area ""] 0]
                dict set judged number [expr {[llength $points] + 1}]
                lappend points [public $judged]
            }
            if {[better $phase $judged $current]} {
                set current $judged
                set accepted [dict get $candidate move]
                break
            }
        }

        # PROGRESS
        set cpu [expr {[llength [dict get $options -cpu]] ? [{*}[dict get $options -cpu]] : ""}]
        Print $print $channel [progress $round $phase $current [llength $points] $accepted $cpu]

        # STEPS
        set smallest 1
        dict for {group step} $steps {
            if {[dict get $step w_step] > $last_step || [dict get $step l_stride] > 1} {
                set smallest 0
            }
        }
        if {$accepted eq "" && $smallest} {
            set converged 1
            break
        }
        dict for {group step} $steps {
            if {![dict exists $improved $group w]} {
                dict set steps $group w_step [expr {max($last_step, [dict get $step w_step] / 2)}]
            }
            if {![dict exists $improved $group l]} {
                dict set steps $group l_stride [expr {max(1, [dict get $step l_stride] / 2)}]
            }
        }
    }
    Print $print $channel "size [expr {$converged ? "converged" : "capped"}] after $round rounds,\
        [llength $points] evaluations"

    set chosen [expr {[dict get $current result feasible] ? [public $current] : ""}]
    return [dict create points $points converged $converged rounds $round chosen $chosen \
        groups [dict keys $groups] corners [dict keys $disagreement]]
}

proc axtune::size::Print {print channel line} {
    if {[llength $print]} {
        {*}$print $line
    } else {
        puts $channel $line
    }
}

# FILES

# Reads a device map with the columns type, corner, l, w and current, as
# type to L to finger W to corner to current. Every type, L and W must have
# a current at every corner of the file.
proc axtune::size::read_map {path} {
    if {![file exists $path]} {
        error "size: no device map $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "type,corner,l,w,current"} {
        error "size: $path has the header '[lindex $lines 0]'"
    }
    set map [dict create]
    set corners {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != 5} {
            error "size: $path line $number has [llength $values] fields: '$line'"
        }
        lassign $values type corner l w current
        if {$type ni {nfet pfet}} {
            error "size: $path line $number has the type '$type'"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            error "size: $path line $number has the corner '$corner'"
        }
        foreach name {l w} {
            set value [set $name]
            if {![is_number $value] || $value <= 0} {
                error "size: $path line $number has $name '$value'"
            }
        }
        if {![is_number $current] || $current < 0} {
            error "size: $path line $number has the current '$current'"
        }
        set l [um [nm $l]]
        set w [um [nm $w]]
        if {[dict exists $map $type $l $w $corner]} {
            error "size: $path line $number gives $type L $l W $w at $corner twice"
        }
        dict set map $type $l $w $corner $current
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    if {![dict size $map]} {
        error "size: $path has no rows"
    }
    dict for {type by_l} $map {
        dict for {l by_w} $by_l {
            dict for {w currents} $by_w {
                foreach corner $corners {
                    if {![dict exists $currents $corner]} {
                        error "size: $path has no $corner current of $type at L $l W $w"
                    }
                }
            }
        }
    }
    return $map
}

# Writes the sizing record that search returns, one row per evaluated
# point. A refused point has its sizes and reason and no figures.
proc axtune::size::write_record {path record} {
    set groups [dict get $record groups]
    set corners [dict get $record corners]
    set chosen [dict get $record chosen]
    set header {round move}
    foreach group $groups {
        lappend header ${group}_w ${group}_l ${group}_fingers
    }
    lappend header tracks
    foreach figure {leak delay} {
        foreach corner $corners {
            lappend header ${figure}_$corner
        }
    }
    lappend header verdict chosen
    foreach column $header {
        if {[string first , $column] >= 0} {
            error "size: the column '$column' holds a comma"
        }
    }
    set stop [expr {[dict get $record converged] ? "converged" : "capped"}]
    set lines [list "# $stop after [dict get $record rounds] rounds" [join $header ,]]
    foreach entry [dict get $record points] {
        set point [dict get $entry point]
        set result [dict get $entry result]
        set row [dict create round [dict get $entry round] move [dict get $entry move]]
        foreach group $groups {
            dict set row ${group}_w [dict get $point $group w]
            dict set row ${group}_l [dict get $point $group l]
            dict set row ${group}_fingers [dict get $point $group fingers]
        }
        set refused [expr {[dict exists $result refused] && [dict get $result refused]}]
        dict set row tracks [expr {$refused ? "" : [dict get $result tracks]}]
        foreach figure {leak delay} {
            foreach corner $corners {
                dict set row ${figure}_$corner [expr {$refused ? "" : [dict get $result $figure $corner]}]
            }
        }
        dict set row verdict [expr {[dict get $result feasible] ? "feasible" : [dict get $result reason]}]
        dict set row chosen [expr {$chosen ne "" && [dict get $chosen number] == [dict get $entry number]}]
        set values {}
        foreach column $header {
            set value [dict get $row $column]
            if {[string first , $value] >= 0} {
                error "size: $column '$value' holds a comma"
            }
            if {$column eq "tracks" || [regexp {^(leak|delay)_} $column]} {
                if {$value ne ""} {
                    set value [format %.6g $value]
                }
            }
            lappend values $value
        }
        lappend lines [join $values ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# DEVICE MAP

# The drain or source diffusion of one finger, contacted at its end at the
# generator's rule distances, as its area in um2 and perimeter in um. The
# perimeter runs round the whole diffusion, as Magic extracts it.
proc axtune::size::diffusion {w} {
    set length [expr {[axtune::template::get gate_to_contact] + [axtune::template::get contact_size]
        + [axtune::template::get diff_enclose_side]}]
    return [list [expr {$w * $length}] [expr {2 * ($w + $length)}]]
}

# Off current of one finger of a device type over widths and lengths at one
# corner: the gate at its off rail, the drain at the opposite rail, source
# and body on the supply rail of the type. Each finger has the diffusions of
# diffusion, so that the drain junction's current counts. Every device is
# its own instance, so one operating point gives them all.
proc axtune::size::device_map {type corner_name widths lengths folder} {
    set corner [axtune::characterise::corner $corner_name]
    set vdd [dict get $corner vdd]
    switch -- $type {
        nfet {set model sky130_fd_pr__nfet_01v8}
        pfet {set model sky130_fd_pr__pfet_01v8_hvt}
        default {error "size: no device type $type"}
    }
    set lines [list "* $type off currents at $corner_name" {*}[axtune::characterise::models [dict get $corner process]] \
        [axtune::characterise::options] ".temp [dict get $corner temperature]" "v_supply supply 0 $vdd"]
    set index 0
    set names {}
    foreach l $lengths {
        foreach w $widths {
            lassign [diffusion $w] area perimeter
            set geometry [format "w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $w $l $area $area $perimeter $perimeter]
            if {$type eq "nfet"} {
                lappend lines "v_d$index d$index 0 $vdd" "x$index d$index 0 0 0 $model $geometry"
            } else {
                lappend lines "v_d$index d$index 0 0" "x$index d$index supply supply supply $model $geometry"
            }
            lappend names [list $index $l $w]
            incr index
        }
    }
    lappend lines .end
    set session [axtune::characterise::open_session $folder [join $lines \n]\n]
    set status [catch {
        axtune::characterise::command $session op
        set result {}
        foreach chunk [Chunks $names 40] {
            set vectors [lmap name $chunk {format "i(v_d%d)" [lindex $name 0]}]
            set output [axtune::characterise::command $session "print [join $vectors { }]"]
            foreach name $chunk vector $vectors {
                lassign $name index l w
                lappend result [list $type $corner_name [format %.2f $l] [format %.3f $w] \
                    [expr {abs([axtune::characterise::result $output $vector])}]]
            }
        }
    } message options]
    axtune::characterise::close_session $session
    if {$status} {
        return -options $options $message
    }
    return $result
}

proc axtune::size::Chunks {items size} {
    set chunks {}
    for {set index 0} {$index < [llength $items]} {incr index $size} {
        lappend chunks [lrange $items $index [expr {$index + $size - 1}]]
    }
    return $chunks
}

# RUN

# Sizes one cell from its schematic's sizes. Every point of a round is
# evaluated in a folder of its own, build/size/CELL/N, at most limit at a
# time, by a process of its own.
proc axtune::size::run_cell {root cell limit} {
    set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
    if {![dict exists $plan delay_disagreement]} {
        error "size: cells/$cell/cell.tcl has no delay_disagreement"
    }
    set channel [open [file join $root cells $cell $cell.sch]]
    set text [read $channel]
    close $channel
    set start [axtune::evaluate::schematic_sizes $text [dict get $plan groups]]
    set groups [dict create]
    dict for {group devices} [dict get $plan groups] {
        set type [axtune::evaluate::group_type $text $devices]
        dict set groups $group [dict create type $type row [expr {$type eq "pfet" ? "up" : "down"}] \
            maximum [axtune::template::get width_max]]
    }
    set map [read_map [file join $root build size devices.csv]]
    set folder [file join $root build size $cell]
    file delete -force $folder
    file mkdir $folder
    set axtune::evaluate::evaluations 0
    set axtune::evaluate::cpu_seconds 0.0
    set axtune::evaluate::folders [dict create]
    set record [search $groups $start [list axtune::evaluate::points $root $cell $folder $limit] \
        -area [dict get $plan area_bound] -disagreement [dict get $plan delay_disagreement] -map $map \
        -cpu {set axtune::evaluate::cpu_seconds}]
    return $record
}

# WRITE-BACK

# The deck of the cell on the chosen point's layout at both corners, through
# signoff sim. Returns corner to {leak_ratio delay_ratio}. A figure that is
# missing fails.
proc axtune::size::deck_check {root cell folder} {
    regexp {^axtune_(.+)$} $cell -> base
    set figures [dict create]
    foreach corner_name {tt_025C_1v80 ss_100C_1v60} {
        set out [file join $folder deck $corner_name]
        # signoff sim exits 1 when a row misses, and the agreement row misses
        # here, since make measure holds the old sizes. Only the two figures
        # count, and a run that prints neither fails.
        catch {exec signoff sim [file join $root signoff axtune.toml] sleep_$base --corner $corner_name -j 1 \
            -D mag=[file join $folder mag] -D spice=[file join $folder spice] --out $out 2>@1} output
        foreach name {leak_ratio delay_ratio} {
            if {![regexp "(?:^|\\s|,)$name=(\[^,\\s\]+)" $output -> value] || ![axtune::characterise::is_number $value]} {
                error "size: signoff sim of sleep_$base gives no $name at $corner_name: [string range $output end-300 end]"
            }
            dict set figures $corner_name $name $value
        }
    }
    return $figures
}

# A sizing record as path, comments (its lines that start with #, without
# the # and the spaces after it), header and rows, each row a dict of the
# header's fields.
proc axtune::size::read_record {path} {
    if {![file exists $path]} {
        error "size: no sizing record $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set comments {}
    foreach line [lsearch -all -inline $lines #*] {
        lappend comments [string trim [string range $line 1 end]]
    }
    set table [lsearch -all -inline -not $lines #*]
    set header [split [lindex $table 0] ,]
    if {"chosen" ni $header} {
        error "size: $path has no chosen column"
    }
    set rows {}
    foreach line [lrange $table 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            error "size: $path has a row of [llength $values] fields: '$line'"
        }
        lappend rows [dict create {*}[concat {*}[lmap key $header value $values {list $key $value}]]]
    }
    return [dict create path $path comments $comments header $header rows $rows]
}

# The chosen row of a record read by read_record and its evaluation number,
# which is its place among the rows, as the evaluations are numbered in that
# order, or "" when no row is chosen.
proc axtune::size::chosen {record} {
    set found {}
    set number 0
    foreach row [dict get $record rows] {
        incr number
        if {[dict get $row chosen] eq "1"} {
            lappend found [list $number $row]
        }
    }
    if {[llength $found] > 1} {
        error "size: [dict get $record path] has [llength $found] chosen rows"
    }
    return [lindex $found 0]
}

proc axtune::size::chosen_row {path} {
    return [chosen [read_record $path]]
}

# Writes the chosen point's schematic over the cell's. file copy keeps the
# source's modification time, which is older than a build made since the
# evaluation, so make would keep the old netlist and measure the old sizes.
# The written schematic therefore takes the present time.
proc axtune::size::write_back {source target} {
    file copy -force $source $target
    file mtime $target [clock seconds]
}
