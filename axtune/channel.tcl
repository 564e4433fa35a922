namespace eval axtune::channel {}

# SETTINGS

proc axtune::channel::Default {name fallback} {
    if {[llength [info commands ::axtune::template::get]]} {
        return [::axtune::template::get $name]
    }
    return $fallback
}

proc axtune::channel::is_list {value} {
    return [expr {![catch {llength $value}]}]
}

proc axtune::channel::is_integer {value} {
    return [regexp {^-?[0-9]+$} $value]
}

proc axtune::channel::Settings {options} {
    set settings [dict create \
        spill_blocked {} \
        supplies      {VPWR VGND VPB VNB} \
        reach_li      [Default channel_reach_li 1] \
        reach_pad     [Default channel_reach_pad 2] \
        separation    [Default channel_separation 2] \
        track_gap     [Default channel_track_gap 2]]
    if {![is_list $options] || [llength $options] % 2} {
        error "channel: options must be a dict of names and values, not '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $settings $key]} {
            error "channel: unknown option '$key' (known: [join [dict keys $settings] {, }])"
        }
        dict set settings $key $value
    }
    foreach {key least} {reach_li 0 reach_pad 0 separation 1 track_gap 1} {
        set value [dict get $settings $key]
        if {![is_integer $value] || $value < $least} {
            error "channel: option $key must be an integer of at least $least, not '$value'"
        }
        dict set settings $key [scan $value %d]
    }
    if {![is_list [dict get $settings supplies]]} {
        error "channel: option supplies must be a list of net names"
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
        lappend result [dict create net $net column [scan $column %d] side $side kind $kind]
    }
    return $result
}

# The li1 shape of a pin: a half-line up to the top row, one down to the
# bottom row, or a point on the trunk.
proc axtune::channel::Shape {pin} {
    if {[dict get $pin kind] eq "contact"} {
        return [dict get $pin side]
    }
    return point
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

proc axtune::channel::Clear {span other gap} {
    lassign $span left right
    lassign $other otherLeft otherRight
    return [expr {$left >= $otherRight + $gap || $otherLeft >= $right + $gap}]
}

proc axtune::channel::routed_pins {pins supplies} {
    set routed {}
    foreach pin $pins {
        if {[dict get $pin net] ni $supplies} {
            lappend routed $pin
        }
    }
    return $routed
}

# CONSTRAINTS

# Returns the directed edges, as {above below} -> weight, and the undirected
# pairs, as net -> nets that must stay the separation away.
proc axtune::channel::Constraints {pins settings} {
    set reachLi [dict get $settings reach_li]
    set reachPad [dict get $settings reach_pad]
    set separation [dict get $settings separation]
    set edges [dict create]
    set apart [dict create]
    set meetings {}
    set sorted [sort_pins $pins]
    set count [llength $sorted]
    for {set first 0} {$first < $count} {incr first} {
        set a [lindex $sorted $first]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set b [lindex $sorted $second]
            set distance [expr {[dict get $b column] - [dict get $a column]}]
            if {$distance > max($reachLi, $reachPad)} {
                break
            }
            set netA [dict get $a net]
            set netB [dict get $b net]
            if {$netA eq $netB} {
                continue
            }
            if {$distance == $reachPad
                    && [dict get $a kind] eq "gate" && [dict get $b kind] eq "gate"} {
                dict lappend apart $netA $netB
                dict lappend apart $netB $netA
            }
            if {$distance > $reachLi} {
                continue
            }
            set shapes [list [Shape $a] [Shape $b]]
            switch -- $shapes {
                {top bottom} { set pair [list $netA $netB] }
                {bottom top} { set pair [list $netB $netA] }
                {top point} { set pair [list $netA $netB] }
                {point top} { set pair [list $netB $netA] }
                {bottom point} { set pair [list $netB $netA] }
                {point bottom} { set pair [list $netA $netB] }
                {point point} {
                    dict lappend apart $netA $netB
                    dict lappend apart $netB $netA
                    continue
                }
                default {
                    lappend meetings "[lindex $shapes 0] contacts of nets $netA at column\
                        [dict get $a column] and $netB at column [dict get $b column]"
                    continue
                }
            }
            if {![dict exists $edges $pair] || [dict get $edges $pair] < $separation} {
                dict set edges $pair $separation
            }
        }
    }
    if {[llength $meetings]} {
        error "channel: [join $meetings {, }] meet"
    }
    return [list $edges $apart]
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
    lassign [Constraints $routed $settings] edges apart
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
        lappend constraints [list $upper $lower [dict get $edges $pair]]
    }
    set cycle [find_cycle $order $below]
    if {[llength $cycle]} {
        error "channel: vertical constraint cycle [join $cycle { above }]"
    }

    # Left-edge assignment, top track first
    set placed [dict create]
    for {set track [expr {$tracks - 1}]} {$track >= 0} {incr track -1} {
        set onTrack {}
        foreach net $order {
            if {[dict exists $placed $net]} {
                continue
            }
            set span [dict get $spans $net]
            set fits 1
            foreach upper [dict get $above $net] {
                if {![dict exists $placed $upper]
                        || [dict get $placed $upper] < $track + [dict get $edges [list $upper $net]]} {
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

    # Spill track
    set spill {}
    foreach net $order {
        if {![dict exists $placed $net]} {
            lappend spill $net
        }
    }
    # Supply pins count here too, since their li1 would meet the rising one.
    set blocks {}
    set sortedPins [sort_pins $allPins]
    foreach net $spill {
        set reasons {}
        foreach pin $routed {
            if {[dict get $pin net] ne $net} {
                continue
            }
            set column [dict get $pin column]
            foreach other $sortedPins {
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
        error "channel: [join $blocks {, }]"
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
        error "channel: spilled nets [join $spill {, }] need a second spill track\
            ([join $clashes {, }])"
    }

    # The assignment leaves free tracks at the bottom. Move the used ones down
    # to track 0, so that used counts only the tracks the nets need.
    set used 0
    set result [dict create]
    if {[dict size $placed]} {
        set lowest [tcl::mathfunc::min {*}[dict values $placed]]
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
