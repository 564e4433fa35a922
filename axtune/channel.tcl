namespace eval axtune::channel {}

# SETTINGS

# Columns and reaches are whole numbers in one unit, which the caller picks.
# The defaults suit a grid of 0.23 um columns. The arrangement step passes
# database units of 5 nm.
proc axtune::channel::Defaults {} {
    return [dict create \
        spill_blocked {} \
        track_blocked {} \
        supplies      {VPWR VGND VPB VNB} \
        reach_li      1 \
        reach_landing 1 \
        reach_pad     2 \
        reach_line    1 \
        separation    2 \
        track_gap     2]
}

proc axtune::channel::is_list {value} {
    return [expr {![catch {llength $value}]}]
}

proc axtune::channel::is_integer {value} {
    return [regexp {^-?[0-9]+$} $value]
}

proc axtune::channel::Settings {options} {
    set settings [Defaults]
    if {![is_list $options] || [llength $options] % 2} {
        error "channel: options must be a dict of names and values, not '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $settings $key]} {
            error "channel: unknown option '$key' (known: [join [dict keys $settings] {, }])"
        }
        dict set settings $key $value
    }
    foreach {key least} {reach_li 0 reach_landing 0 reach_pad 0 reach_line 0 separation 1 track_gap 1} {
        set value [dict get $settings $key]
        if {![is_integer $value] || $value < $least} {
            error "channel: option $key must be an integer of at least $least, not '$value'"
        }
        dict set settings $key [scan $value %d]
    }
    if {![is_list [dict get $settings supplies]]} {
        error "channel: option supplies must be a list of net names"
    }
    set entries [dict get $settings track_blocked]
    if {![is_list $entries]} {
        error "channel: option track_blocked must be a list of {track from to} entries"
    }
    foreach entry $entries {
        if {![is_list $entry] || [llength $entry] != 3
                || ![is_integer [lindex $entry 0]] || ![is_integer [lindex $entry 1]] || ![is_integer [lindex $entry 2]]
                || [lindex $entry 1] > [lindex $entry 2]} {
            error "channel: track_blocked entry '$entry' is not a {track from to} entry"
        }
    }
    set blocked {}
    set entries [dict get $settings spill_blocked]
    if {![is_list $entries]} {
        error "channel: option spill_blocked must be a list of {column net} pairs"
    }
    foreach entry $entries {
        if {![is_list $entry] || [llength $entry] != 2
                || ![is_integer [lindex $entry 0]] || [lindex $entry 1] eq ""} {
            error "channel: spill_blocked entry '$entry' is not a {column net} pair"
        }
        lappend blocked [list [scan [lindex $entry 0] %d] [lindex $entry 1]]
    }
    dict set settings spill_blocked $blocked
    return $settings
}

# PINS

proc axtune::channel::read_pins {pins} {
    if {![is_list $pins]} {
        error "channel: the pins are not a Tcl list"
    }
    set result {}
    set position 0
    foreach pin $pins {
        incr position
        if {![is_list $pin] || [llength $pin] % 2} {
            error "channel: pin $position '$pin' is not a dict"
        }
        foreach key {net column side kind} {
            if {![dict exists $pin $key]} {
                error "channel: pin $position '$pin' has no $key"
            }
        }
        set net [dict get $pin net]
        set column [dict get $pin column]
        set side [dict get $pin side]
        set kind [dict get $pin kind]
        if {$net eq ""} {
            error "channel: pin $position '$pin' has an empty net name"
        }
        if {![is_integer $column]} {
            error "channel: pin $position of net $net has column '$column', which is not an integer"
        }
        if {$side ni {top bottom both}} {
            error "channel: pin $position of net $net has side '$side' (expected top, bottom or both)"
        }
        if {$kind ni {contact gate point}} {
            error "channel: pin $position of net $net has kind '$kind' (expected contact, gate or point)"
        }
        if {$kind eq "contact" && $side eq "both"} {
            error "channel: pin $position of net $net is a contact on side both (a contact is top or bottom)"
        }
        set entry [dict create net $net column [scan $column %d] side $side kind $kind]
        # The caller's own name for the shape that a pin stands for.
        if {[dict exists $pin item]} {
            dict set entry item [dict get $pin item]
        }
        if {[dict exists $pin reach_line]} {
            set reach [dict get $pin reach_line]
            if {![is_integer $reach] || $reach < 0} {
                error "channel: pin $position of net $net has reach_line '$reach', which is not a whole number of at least 0"
            }
            dict set entry reach_line [scan $reach %d]
        }
        lappend result $entry
    }
    return $result
}

# The vertical extents of a pin's shapes. A top shape runs from its trunk up
# to the pull-up row, a bottom one from the pull-down row up to its trunk,
# both crosses the channel, and point sits on the trunk alone. A contact is a
# li1 branch. A gate is a li1 pad on its poly pad at the trunk, and a poly
# line from its row or rows to that pad.
proc axtune::channel::Extents {pin} {
    set li1 point
    set poly ""
    switch -- [dict get $pin kind] {
        contact { set li1 [dict get $pin side] }
        gate { set poly [dict get $pin side] }
    }
    return [list $li1 $poly]
}

# How two shapes that are too close apart must sit: the first above the
# second, below it, on tracks the separation apart, or nowhere.
proc axtune::channel::Relation {first second} {
    switch -- [list $first $second] {
        {top bottom} - {top point} - {point bottom} { return above }
        {bottom top} - {point top} - {bottom point} { return below }
        {point point} { return apart }
    }
    return meet
}

proc axtune::channel::sort_pins {pins} {
    return [lsort -command axtune::channel::compare_pins $pins]
}

proc axtune::channel::compare_pins {a b} {
    foreach key {column net side kind} {
        if {$key eq "column"} {
            set order [expr {[dict get $a column] - [dict get $b column]}]
        } else {
            set order [string compare [dict get $a $key] [dict get $b $key]]
        }
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# SPANS

proc axtune::channel::Spans {pins} {
    set spans [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set column [dict get $pin column]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] left right
            set left [expr {min($left, $column)}]
            set right [expr {max($right, $column)}]
            dict set spans $net [list $left $right]
        } else {
            dict set spans $net [list $column $column]
        }
    }
    return $spans
}

proc axtune::channel::left_edge_order {spans} {
    set order [lsort -dictionary [dict keys $spans]]
    return [lsort -command [list axtune::channel::compare_left $spans] $order]
}

proc axtune::channel::compare_left {spans a b} {
    return [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
}

# True when a span shares a column with a blocked stretch, both closed.
proc axtune::channel::Meets {span stretch} {
    lassign $span left right
    lassign $stretch from to
    return [expr {$left <= $to && $from <= $right}]
}

proc axtune::channel::Clear {span other gap} {
    lassign $span left right
    lassign $other otherLeft otherRight
    return [expr {$left >= $otherRight + $gap || $otherLeft >= $right + $gap}]
}

# Each routed pin keeps its index in the list given, which the causes of a
# refusal name.
proc axtune::channel::routed_pins {pins supplies} {
    set routed {}
    set index 0
    foreach pin $pins {
        if {[dict get $pin net] ni $supplies} {
            dict set pin index $index
            lappend routed $pin
        }
        incr index
    }
    return $routed
}

proc axtune::channel::Original {cause routed} {
    lassign $cause first second layer
    return [list [dict get [lindex $routed $first] index] [dict get [lindex $routed $second] index] $layer]
}

# CONSTRAINTS

# Returns the directed edges, as {above below} -> causes, the undirected
# pairs, as net -> nets that must stay the separation away, and the pairs
# that meet wherever they sit. A cause is {first second layer}, the indexes
# of two pins in the list given and the layer on which they are too close:
# li1, landing (two met1 landings), pad (two poly pads), line (a pad beside
# another gate's poly line) or cut (two gates of one column, whose poly is cut
# in the channel).
proc axtune::channel::Constraints {pins settings} {
    set reachLi [dict get $settings reach_li]
    set reachPad [dict get $settings reach_pad]
    set reachLanding [dict get $settings reach_landing]
    set edges [dict create]
    set apart [dict create]
    set meetings {}
    set count [llength $pins]
    set farthest [expr {max($reachLi, $reachPad, $reachLanding)}]
    foreach pin $pins {
        if {[dict exists $pin reach_line]} {
            set farthest [expr {max($farthest, [dict get $pin reach_line])}]
        } else {
            set farthest [expr {max($farthest, [dict get $settings reach_line])}]
        }
    }
    set order [lsort -integer -indices [lmap pin $pins {dict get $pin column}]]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $order $i]
        set a [lindex $pins $first]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $order $j]
            set b [lindex $pins $second]
            set distance [expr {[dict get $b column] - [dict get $a column]}]
            if {$distance > $farthest} {
                break
            }
            set netA [dict get $a net]
            set netB [dict get $b net]
            if {$netA eq $netB} {
                continue
            }
            lassign [Extents $a] liA polyA
            lassign [Extents $b] liB polyB
            set found {}
            if {$distance <= $reachLi} {
                lappend found li1 $liA $liB
            } elseif {$distance <= $reachLanding} {
                # Every pin ends in a met1 landing on its trunk, and two of
                # them on neighbouring tracks meet corner to corner.
                lappend found landing point point
            }
            if {$polyA ne "" && $polyB ne ""} {
                if {$distance <= $reachPad} {
                    lappend found pad point point
                }
                if {$distance <= [Reach_line $a $settings]} {
                    lappend found line $polyA point
                }
                if {$distance <= [Reach_line $b $settings]} {
                    lappend found line point $polyB
                }
                if {$distance == 0} {
                    lappend found cut $polyA $polyB
                }
            }
            foreach {layer shapeA shapeB} $found {
                set cause [list $first $second $layer]
                switch -- [Relation $shapeA $shapeB] {
                    above { dict lappend edges [list $netA $netB] $cause }
                    below { dict lappend edges [list $netB $netA] $cause }
                    apart {
                        dict lappend apart $netA $netB
                        dict lappend apart $netB $netA
                    }
                    meet {
                        lappend meetings [list $cause "[Describe $layer $shapeA] of net $netA at column\
                            [dict get $a column] and [Describe $layer $shapeB] of net $netB at column [dict get $b column]"]
                    }
                }
            }
        }
    }
    return [list $edges $apart $meetings]
}

proc axtune::channel::Describe {layer shape} {
    if {$layer eq "li1"} {
        return "li1 $shape"
    }
    if {$shape eq "point"} {
        return "poly pad"
    }
    return "poly line $shape"
}

proc axtune::channel::Reach_line {pin settings} {
    if {[dict exists $pin reach_line]} {
        return [dict get $pin reach_line]
    }
    return [dict get $settings reach_line]
}

proc axtune::channel::find_cycle {order below} {
    set state [dict create]
    foreach net $order {
        if {![dict exists $state $net]} {
            set cycle [Visit $net $below state {}]
            if {[llength $cycle]} {
                return $cycle
            }
        }
    }
    return {}
}

proc axtune::channel::Visit {net below stateName path} {
    upvar 1 $stateName state
    dict set state $net open
    lappend path $net
    foreach next [dict get $below $net] {
        if {![dict exists $state $next]} {
            set cycle [Visit $next $below state $path]
            if {[llength $cycle]} {
                return $cycle
            }
        } elseif {[dict get $state $next] eq "open"} {
            set start [lsearch -exact $path $next]
            return [concat [lrange $path $start end] [list $next]]
        }
    }
    dict set state $net done
    return {}
}

# ROUTING

proc axtune::channel::route {pins tracks {options {}}} {
    set settings [Settings $options]
    if {![is_integer $tracks] || $tracks < 0} {
        error "channel: track count '$tracks' is not a non-negative integer"
    }
    set tracks [scan $tracks %d]
    set allPins [read_pins $pins]
    set routed [routed_pins $allPins [dict get $settings supplies]]
    set separation [dict get $settings separation]
    set gap [dict get $settings track_gap]
    set reachLi [dict get $settings reach_li]

    set spans [Spans $routed]
    set order [left_edge_order $spans]
    set rank [dict create]
    foreach net $order {
        dict set rank $net [dict size $rank]
    }

    # Constraint graph
    # A refusal carries its causes in the error code, so that the caller can
    # move the pins apart or split a shared column.
    lassign [Constraints $routed $settings] edges apart meetings
    if {[llength $meetings]} {
        set causes {}
        set texts {}
        foreach meeting $meetings {
            lappend causes [Original [lindex $meeting 0] $routed]
            lappend texts [lindex $meeting 1]
        }
        return -code error -errorcode [list AXTUNE CHANNEL MEET $causes] \
            "channel: [join $texts {, }] meet"
    }
    set below [dict create]
    set above [dict create]
    foreach net $order {
        dict set below $net {}
        dict set above $net {}
    }
    set constraints {}
    foreach pair [lsort -command [list axtune::channel::compare_pairs $rank] [dict keys $edges]] {
        lassign $pair upper lower
        dict lappend below $upper $lower
        dict lappend above $lower $upper
        lappend constraints [list $upper $lower $separation]
    }
    set cycle [find_cycle $order $below]
    if {[llength $cycle]} {
        set causes {}
        foreach upper [lrange $cycle 0 end-1] lower [lrange $cycle 1 end] {
            foreach cause [dict get $edges [list $upper $lower]] {
                lappend causes [Original $cause $routed]
            }
        }
        return -code error -errorcode [list AXTUNE CHANNEL CYCLE $causes] \
            "channel: vertical constraint cycle [join $cycle { above }]"
    }

    # Left-edge assignment
    set blocked [dict create]
    foreach entry [dict get $settings track_blocked] {
        lassign $entry track from to
        dict lappend blocked [scan $track %d] [list [scan $from %d] [scan $to %d]]
    }
    set placed [left_edge $order $spans $above $apart $tracks $separation $gap {} $blocked]
    if {[dict size $placed] < [llength $order]} {
        set placed [spill_first $order $spans $above $apart $tracks $separation $gap $routed $placed $blocked]
    }

    # Spill track
    set spill {}
    foreach net $order {
        if {![dict exists $placed $net]} {
            lappend spill $net
        }
    }
    # Supply pins count here too, since their li1 would meet the rising one.
    # A top contact rises inside the pull-up row, where only the li1 of other
    # top contacts lies; any other pin would cross the channel and meets
    # every pin beside it.
    set blocks {}
    set sortedPins [sort_pins $allPins]
    foreach net $spill {
        set reasons {}
        foreach pin $routed {
            if {[dict get $pin net] ne $net} {
                continue
            }
            set column [dict get $pin column]
            set in_row [expr {[dict get $pin kind] eq "contact" && [dict get $pin side] eq "top"}]
            foreach other $sortedPins {
                if {$in_row && ([dict get $other kind] ne "contact" || [dict get $other side] ne "top")} {
                    continue
                }
                set otherColumn [dict get $other column]
                if {[dict get $other net] ne $net && abs($otherColumn - $column) <= $reachLi} {
                    lappend reasons "column $column meets a pin of net [dict get $other net]\
                        at column $otherColumn"
                }
            }
            foreach entry [lsort -index 0 -integer [dict get $settings spill_blocked]] {
                lassign $entry otherColumn otherNet
                if {$otherNet ne $net && abs($otherColumn - $column) <= $reachLi} {
                    lappend reasons "column $column meets top-row li1 of net $otherNet\
                        at column $otherColumn"
                }
            }
        }
        if {[llength $reasons]} {
            lappend blocks "spilled net $net cannot rise to the spill track\
                ([join [lsort -unique $reasons] {, }])"
        }
    }
    if {[llength $blocks]} {
        return -code error -errorcode [list AXTUNE CHANNEL SPILL [Chain $order $below $edges $routed]] \
            "channel: [join $blocks {, }]"
    }
    set spillTrack {}
    set clashes {}
    foreach net $spill {
        set span [dict get $spans $net]
        set neighbours {}
        foreach other $spillTrack {
            if {![Clear $span [dict get $spans $other] $gap]} {
                lappend neighbours $other
            }
        }
        if {[llength $neighbours]} {
            lappend clashes "$net clashes with [join $neighbours { and }]"
        } else {
            lappend spillTrack $net
        }
    }
    if {[llength $clashes]} {
        return -code error -errorcode [list AXTUNE CHANNEL SPILL [Chain $order $below $edges $routed]] \
            "channel: spilled nets [join $spill {, }] need a second spill track\
            ([join $clashes {, }])"
    }

    # The assignment leaves free tracks at the bottom. Move the used ones down
    # to track 0, so that used counts only the tracks the nets need.
    # A net is never moved onto a blocked stretch.
    set used 0
    set result [dict create]
    if {[dict size $placed]} {
        set lowest [tcl::mathfunc::min {*}[dict values $placed]]
        while {$lowest > 0} {
            set free 1
            dict for {net track} $placed {
                set moved [expr {$track - $lowest}]
                if {[dict exists $blocked $moved]} {
                    foreach interval [dict get $blocked $moved] {
                        if {[Meets [dict get $spans $net] $interval]} {
                            set free 0
                        }
                    }
                }
            }
            if {$free} {
                break
            }
            incr lowest -1
        }
        foreach net $order {
            if {[dict exists $placed $net]} {
                set track [expr {[dict get $placed $net] - $lowest}]
                dict set result $net $track
                set used [expr {max($used, $track + 1)}]
            }
        }
    }
    return [dict create tracks $result spill $spill used $used constraints $constraints]
}

proc axtune::channel::compare_pairs {rank a b} {
    foreach position {0 1} {
        set order [expr {[dict get $rank [lindex $a $position]] - [dict get $rank [lindex $b $position]]}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# DENSITY

proc axtune::channel::density {pins {options {}}} {
    set settings [Settings $options]
    set spans [Spans [routed_pins [read_pins $pins] [dict get $settings supplies]]]
    set greatest 0
    dict for {net span} $spans {
        set column [lindex $span 0]
        set crossing 0
        foreach other [dict values $spans] {
            lassign $other left right
            if {$left <= $column && $column <= $right} {
                incr crossing
            }
        }
        set greatest [expr {max($greatest, $crossing)}]
    }
    return $greatest
}

# Assigns tracks from the top down. Nets in spilled are already on the spill
# track, above every channel track, so they hold no net below them back. A
# net whose span meets a blocked stretch of a track cannot take that track.
proc axtune::channel::left_edge {order spans above apart tracks separation gap spilled blocked} {
    set placed [dict create]
    foreach net $spilled {
        dict set placed $net [expr {$tracks - 1 + $separation}]
    }
    for {set track [expr {$tracks - 1}]} {$track >= 0} {incr track -1} {
        set onTrack {}
        foreach net $order {
            if {[dict exists $placed $net]} {
                continue
            }
            set span [dict get $spans $net]
            set fits 1
            if {[dict exists $blocked $track]} {
                foreach interval [dict get $blocked $track] {
                    if {[Meets $span $interval]} {
                        set fits 0
                        break
                    }
                }
            }
            foreach upper [dict get $above $net] {
                if {!$fits} break
                if {![dict exists $placed $upper]
                        || [dict get $placed $upper] < $track + $separation} {
                    set fits 0
                    break
                }
            }
            foreach other $onTrack {
                if {!$fits} break
                if {![Clear $span [dict get $spans $other] $gap]} {
                    set fits 0
                }
            }
            if {$fits && [dict exists $apart $net]} {
                foreach partner [dict get $apart $net] {
                    if {[dict exists $placed $partner]
                            && abs([dict get $placed $partner] - $track) < $separation} {
                        set fits 0
                        break
                    }
                }
            }
            if {$fits} {
                dict set placed $net $track
                lappend onTrack $net
            }
        }
        if {[dict size $placed] == [llength $order]} {
            break
        }
    }
    foreach net $spilled {
        dict unset placed $net
    }
    return $placed
}

# When the channel overflows, a net whose pins are all pull-up contacts and
# that no net must lie above can go to the spill track first, which frees
# the nets below it. Sets of such nets are tried smallest first, in the
# left-edge order, and the first that lets every other net in is taken.
# Otherwise the plain assignment stands and its leftovers spill.
proc axtune::channel::spill_first {order spans above apart tracks separation gap routed placed blocked} {
    set candidates {}
    foreach net $order {
        if {[llength [dict get $above $net]]} {
            continue
        }
        set rising 1
        foreach pin $routed {
            if {[dict get $pin net] eq $net && ([dict get $pin kind] ne "contact" || [dict get $pin side] ne "top")} {
                set rising 0
                break
            }
        }
        if {$rising} {
            lappend candidates $net
        }
    }
    set count [llength $candidates]
    for {set size 1} {$size <= $count} {incr size} {
        foreach subset [Subsets $candidates $size] {
            set clear 1
            foreach first $subset {
                foreach second $subset {
                    if {$first ne $second && ![Clear [dict get $spans $first] [dict get $spans $second] $gap]} {
                        set clear 0
                    }
                }
            }
            if {!$clear} {
                continue
            }
            set trial [left_edge $order $spans $above $apart $tracks $separation $gap $subset $blocked]
            if {[dict size $trial] + $size == [llength $order]} {
                return $trial
            }
        }
    }
    return $placed
}

# The subsets of size members of items, in the order of items.
proc axtune::channel::Subsets {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    for {set index 0} {$index <= [llength $items] - $size} {incr index} {
        set first [lindex $items $index]
        foreach rest [Subsets [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend result [concat [list $first] $rest]
        }
    }
    return $result
}

# The causes along a longest constraint chain of the pins, or along a
# cycle where they have one, for a caller that refuses a routing whose
# spill it cannot reach.
proc axtune::channel::longest_chain {pins {options {}}} {
    set settings [Settings $options]
    set routed [routed_pins [read_pins $pins] [dict get $settings supplies]]
    set order [left_edge_order [Spans $routed]]
    lassign [Constraints $routed $settings] edges
    set below [dict create]
    foreach net $order {
        dict set below $net {}
    }
    foreach pair [dict keys $edges] {
        dict lappend below [lindex $pair 0] [lindex $pair 1]
    }
    # A cycle has no longest chain; its own pairs are the ones to move.
    set cycle [find_cycle $order $below]
    if {[llength $cycle]} {
        set causes {}
        foreach upper [lrange $cycle 0 end-1] lower [lrange $cycle 1 end] {
            foreach cause [dict get $edges [list $upper $lower]] {
                lappend causes [Original $cause $routed]
            }
        }
        return $causes
    }
    return [Chain $order $below $edges $routed]
}

# The causes of the constraint edges along a longest path of the vertical
# constraint graph, the first such path in the left-edge order. Moving one
# of those pin pairs apart is what can shorten the channel.
proc axtune::channel::Chain {order below edges routed} {
    set depth [dict create]
    set next [dict create]
    foreach net [lreverse [Topological $order $below]] {
        set best 0
        set through ""
        foreach lower [dict get $below $net] {
            if {[dict get $depth $lower] + 1 > $best} {
                set best [expr {[dict get $depth $lower] + 1}]
                set through $lower
            }
        }
        dict set depth $net $best
        dict set next $net $through
    }
    set start ""
    foreach net $order {
        if {$start eq "" || [dict get $depth $net] > [dict get $depth $start]} {
            set start $net
        }
    }
    set causes {}
    set net $start
    while {$net ne "" && [dict get $next $net] ne ""} {
        set lower [dict get $next $net]
        foreach cause [dict get $edges [list $net $lower]] {
            lappend causes [Original $cause $routed]
        }
        set net $lower
    }
    return $causes
}

# The nets with every net above another before it; the graph is acyclic.
proc axtune::channel::Topological {order below} {
    set result {}
    set state [dict create]
    foreach net $order {
        Finish $net $below state result
    }
    return [lreverse $result]
}

proc axtune::channel::Finish {net below stateName resultName} {
    upvar 1 $stateName state $resultName result
    if {[dict exists $state $net]} {
        return
    }
    dict set state $net done
    foreach lower [dict get $below $net] {
        Finish $lower $below state result
    }
    lappend result $net
}
