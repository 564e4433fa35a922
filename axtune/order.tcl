namespace eval axtune::order {}

# EDGE WEIGHTS

proc axtune::order::weights {edges sides} {
    set side_weight {left -1 right 1 top 0 bottom 0 both 0}
    if {[catch {dict size $sides} size]} {
        error "order: pin sides are not pairs of net and side: $sides"
    }
    if {$size * 2 != [llength $sides]} {
        error "order: pin sides name a net twice: $sides"
    }
    dict for {net side} $sides {
        if {![dict exists $side_weight $side]} {
            error "order: net '$net' has side '$side', not one of left, right, top, bottom or both"
        }
    }
    set weights [dict create]
    foreach edge $edges {
        check_edge $edge
        lassign $edge id gate
        if {[dict exists $weights $id]} {
            error "order: edge id '$id' appears twice"
        }
        # internal gate nets weigh 0
        set weight 0
        if {[dict exists $sides $gate]} {
            set weight [dict get $side_weight [dict get $sides $gate]]
        }
        dict set weights $id $weight
    }
    return $weights
}

# SUB-CELL DIRECTION

proc axtune::order::direction {path weights} {
    set sum 0
    foreach id [path_edges $path] {
        if {![dict exists $weights $id]} {
            error "order: edge '$id' of path '$path' has no weight"
        }
        incr sum [dict get $weights $id]
    }
    if {$sum < 0} {
        return L
    }
    if {$sum > 0} {
        return R
    }
    return M
}

proc axtune::order::subcells {paths weights} {
    set classes [dict create L {} M {} R {}]
    foreach path $paths {
        dict lappend classes [direction $path $weights] $path
    }
    return [list {*}[dict get $classes L] {*}[dict get $classes M] {*}[dict get $classes R]]
}

proc axtune::order::gates {path edges} {
    set gate_of [dict create]
    foreach edge $edges {
        check_edge $edge
        dict set gate_of [lindex $edge 0] [lindex $edge 1]
    }
    set gates {}
    foreach id [path_edges $path] {
        if {![dict exists $gate_of $id]} {
            error "order: edge '$id' of path '$path' is not among the edges"
        }
        lappend gates [dict get $gate_of $id]
    }
    return $gates
}

# GATE COLUMNS

proc axtune::order::align {up down} {
    set up_count [llength $up]
    set down_count [llength $down]

    # common(i,j) is the longest common subsequence of up from i and down from j
    for {set i $up_count} {$i >= 0} {incr i -1} {
        for {set j $down_count} {$j >= 0} {incr j -1} {
            if {$i == $up_count || $j == $down_count} {
                set common($i,$j) 0
            } elseif {[lindex $up $i] eq [lindex $down $j]} {
                set common($i,$j) [expr {$common([expr {$i + 1}],[expr {$j + 1}]) + 1}]
            } else {
                set common($i,$j) [expr {max($common([expr {$i + 1}],$j), $common($i,[expr {$j + 1}]))}]
            }
        }
    }

    # SHARED COLUMNS
    # Of all alignments with the most shared columns, take the earliest match
    # each time: the smallest up index, then the smallest down index, that
    # still leaves the maximum reachable.
    set shared {}
    set up_from 0
    set down_from 0
    for {set needed $common(0,0)} {$needed > 0} {incr needed -1} {
        set found 0
        for {set i $up_from} {$i < $up_count && !$found} {incr i} {
            for {set j $down_from} {$j < $down_count} {incr j} {
                if {[lindex $up $i] eq [lindex $down $j]
                        && $common([expr {$i + 1}],[expr {$j + 1}]) == $needed - 1} {
                    lappend shared [list $i $j]
                    set up_from [expr {$i + 1}]
                    set down_from [expr {$j + 1}]
                    set found 1
                    break
                }
            }
        }
    }

    # COLUMNS
    set columns {}
    set up_next 0
    set down_next 0
    foreach pair [list {*}$shared [list $up_count $down_count]] {
        lassign $pair up_shared down_shared
        for {} {$up_next < $up_shared} {incr up_next} {
            lappend columns [list $up_next -1]
        }
        for {} {$down_next < $down_shared} {incr down_next} {
            lappend columns [list -1 $down_next]
        }
        if {$up_shared < $up_count} {
            lappend columns $pair
            incr up_next
            incr down_next
        }
    }
    return $columns
}

# HELPERS

proc axtune::order::check_edge {edge} {
    if {[catch {llength $edge} length] || $length != 4} {
        error "order: edge '$edge' is not {id gate a b}"
    }
}

proc axtune::order::path_edges {path} {
    if {[catch {llength $path} length] || $length % 2 == 0} {
        error "order: path '$path' does not alternate vertices and edges"
    }
    set ids {}
    foreach {id vertex} [lrange $path 1 end] {
        lappend ids $id
    }
    return $ids
}
