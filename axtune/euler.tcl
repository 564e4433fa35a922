namespace eval axtune::euler {}

# INPUT

# Reads a case file with one edge a line as 'gate a b'. Lines starting with #
# are comments. The edge id is e and the line number, so a message can point
# at the line.
proc axtune::euler::read_graph {path} {
    if {[catch {open $path r} channel]} {
        error "euler: cannot read graph file $path: $channel"
    }
    set text [read $channel]
    close $channel
    set edges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "euler: graph file $path line $number: expected 'gate a b', got '$line'"
        }
        lappend edges [list e$number {*}$fields]
    }
    return $edges
}

# Returns a dict from edge id to {gate a b}, after checking every edge.
proc axtune::euler::edge_table {edges} {
    if {[catch {llength $edges}]} {
        error "euler: the edge list is not a Tcl list: '$edges'"
    }
    set table [dict create]
    foreach edge $edges {
        if {[catch {llength $edge} size] || $size != 4} {
            error "euler: malformed edge '$edge': expected {id gate a b}"
        }
        lassign $edge id gate a b
        if {$id eq ""} {
            error "euler: malformed edge '$edge': empty id"
        }
        if {$gate eq "" || $a eq "" || $b eq ""} {
            error "euler: malformed edge '$edge': empty gate or vertex name"
        }
        if {[dict exists $table $id]} {
            error "euler: malformed edge '$edge': duplicate id '$id'"
        }
        dict set table $id [list $gate $a $b]
    }
    return $table
}

# GRAPH HELPERS

proc axtune::euler::other_end {table id vertex} {
    lassign [dict get $table $id] gate a b
    if {$vertex eq $a} {
        return $b
    }
    return $a
}

# Vertex to incident edge ids, sorted by id. A self-loop is listed once.
proc axtune::euler::adjacency {table ids} {
    set adjacent [dict create]
    foreach id [lsort $ids] {
        lassign [dict get $table $id] gate a b
        dict lappend adjacent $a $id
        if {$b ne $a} {
            dict lappend adjacent $b $id
        }
    }
    return $adjacent
}

proc axtune::euler::odd_vertices {table ids} {
    set degree [dict create]
    foreach id $ids {
        lassign [dict get $table $id] gate a b
        dict incr degree $a
        dict incr degree $b
    }
    set odd {}
    dict for {vertex count} $degree {
        if {$count % 2} {
            lappend odd $vertex
        }
    }
    return [lsort $odd]
}

# Connected components as sorted lists of edge ids, ordered by their
# smallest vertex name.
proc axtune::euler::components {table ids} {
    set adjacent [adjacency $table $ids]
    set seen [dict create]
    set result {}
    foreach start [lsort [dict keys $adjacent]] {
        if {[dict exists $seen $start]} {
            continue
        }
        dict set seen $start 1
        set queue [list $start]
        set members [dict create]
        while {[llength $queue]} {
            set queue [lassign $queue vertex]
            foreach id [dict get $adjacent $vertex] {
                dict set members $id 1
                set next [other_end $table $id $vertex]
                if {![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend queue $next
                }
            }
        }
        lappend result [lsort [dict keys $members]]
    }
    return $result
}

proc axtune::euler::is_closed {trail} {
    return [expr {[lindex $trail 0] eq [lindex $trail end]}]
}

proc axtune::euler::trail_vertices {trail} {
    set vertices [dict create]
    foreach {vertex id} $trail {
        dict set vertices $vertex 1
    }
    return $vertices
}

# COVER

proc axtune::euler::cover {edges} {
    set table [edge_table $edges]
    set paths {}
    foreach component [components $table [dict keys $table]] {
        lappend paths {*}[cover_component $table $component]
    }
    return $paths
}

proc axtune::euler::breaks {paths} {
    set count [llength $paths]
    if {$count <= 1} {
        return 0
    }
    return [expr {$count - 1}]
}

proc axtune::euler::cover_component {table ids} {
    lassign [reduce_parallel $table $ids] remaining removed
    set trails {}

    # ODD-VERTEX WALKS
    while {1} {
        set start ""
        foreach part [components $table $remaining] {
            set odd [odd_vertices $table $part]
            if {[llength $odd] > 2} {
                set start [lindex $odd 0]
                break
            }
        }
        if {$start eq ""} {
            break
        }
        set walk [odd_walk $table $remaining $odd $start]
        lappend trails $walk
        set used [dict create]
        foreach {vertex id} [lrange $walk 0 end-1] {
            dict set used $id 1
        }
        set kept {}
        foreach id $remaining {
            if {![dict exists $used $id]} {
                lappend kept $id
            }
        }
        set remaining $kept
    }

    # EULER PATHS
    foreach part [components $table $remaining] {
        set odd [odd_vertices $table $part]
        if {[llength $odd]} {
            set start [lindex $odd 0]
        } else {
            lassign [dict get $table [lindex $part 0]] gate start
            foreach id $part {
                lassign [dict get $table $id] gate a b
                foreach vertex [list $a $b] {
                    if {[string compare $vertex $start] < 0} {
                        set start $vertex
                    }
                }
            }
        }
        lappend trails [euler_trail $table $part $start]
    }

    # PARALLEL EDGES BACK
    lappend trails {*}$removed
    return [merge_closed $trails]
}

# Removes even groups of parallel edges, all but one edge of odd groups, and
# all self-loops. Each removed group comes back as a closed trail, so that it
# can be spliced in as back-and-forth pairs. Identical fingers are paired
# first, and the kept edge of an odd group is one of a gate with an odd count.
proc axtune::euler::reduce_parallel {table ids} {
    set groups [dict create]
    foreach id $ids {
        lassign [dict get $table $id] gate a b
        dict lappend groups [lsort [list $a $b]] $id
    }
    set remaining {}
    set removed {}
    foreach pair [lsort [dict keys $groups]] {
        set members [dict get $groups $pair]
        lassign $pair low high
        set ordered {}
        foreach id $members {
            lappend ordered [list [lindex [dict get $table $id] 0] $id]
        }
        set ordered [lsort -index 1 $ordered]
        set ordered [lsort -index 0 $ordered]
        if {$low eq $high} {
            set trail [list $low]
            foreach item $ordered {
                lappend trail [lindex $item 1] $low
            }
            lappend removed $trail
            continue
        }
        if {[llength $ordered] == 1} {
            lappend remaining $members
            continue
        }
        if {[llength $ordered] % 2} {
            set gateCount [dict create]
            foreach item $ordered {
                dict incr gateCount [lindex $item 0]
            }
            foreach item $ordered {
                if {[dict get $gateCount [lindex $item 0]] % 2} {
                    set keep $item
                    break
                }
            }
            lappend remaining [lindex $keep 1]
            set position [lsearch -exact $ordered $keep]
            set ordered [lreplace $ordered $position $position]
        }
        set trail [list $low]
        set vertex $low
        foreach item $ordered {
            set vertex [expr {$vertex eq $low ? $high : $low}]
            lappend trail [lindex $item 1] $vertex
        }
        lappend removed $trail
    }
    return [list [lsort $remaining] $removed]
}

# Shortest walk from an odd vertex to the nearest other odd vertex.
proc axtune::euler::odd_walk {table ids odd start} {
    set adjacent [adjacency $table $ids]
    set isOdd [dict create]
    foreach vertex $odd {
        dict set isOdd $vertex 1
    }
    set parent [dict create $start {}]
    set queue [list $start]
    set finish ""
    while {[llength $queue]} {
        set queue [lassign $queue vertex]
        if {$vertex ne $start && [dict exists $isOdd $vertex]} {
            set finish $vertex
            break
        }
        foreach id [dict get $adjacent $vertex] {
            set next [other_end $table $id $vertex]
            if {![dict exists $parent $next]} {
                dict set parent $next [list $vertex $id]
                lappend queue $next
            }
        }
    }
    if {$finish eq ""} {
        error "euler: no second odd vertex reachable from $start"
    }
    set walk [list $finish]
    set vertex $finish
    while {$vertex ne $start} {
        lassign [dict get $parent $vertex] previous id
        set walk [linsert $walk 0 $previous $id]
        set vertex $previous
    }
    return $walk
}

# Hierholzer's method, taking edges in id order.
proc axtune::euler::euler_trail {table ids start} {
    set adjacent [adjacency $table $ids]
    set used [dict create]
    set stack [list [list $start {}]]
    set reversed {}
    while {[llength $stack]} {
        lassign [lindex $stack end] vertex arrival
        set next ""
        set candidates [dict get $adjacent $vertex]
        while {[llength $candidates]} {
            set candidates [lassign $candidates id]
            if {![dict exists $used $id]} {
                set next $id
                break
            }
        }
        dict set adjacent $vertex $candidates
        if {$next ne ""} {
            dict set used $next 1
            lappend stack [list [other_end $table $next $vertex] $next]
        } else {
            set stack [lrange $stack 0 end-1]
            lappend reversed $vertex $arrival
        }
    }
    return [lrange [lreverse $reversed] 1 end]
}

# Splices every closed trail into the first other trail that shares a vertex
# with it, at the first such vertex along that trail. In a connected component
# this stops with one trail, or with open trails only, whose ends are
# distinct odd vertices, which is the least count.
proc axtune::euler::merge_closed {trails} {
    while {1} {
        set merged 0
        for {set closedIndex 0} {$closedIndex < [llength $trails] && !$merged} {incr closedIndex} {
            set closed [lindex $trails $closedIndex]
            if {![is_closed $closed]} {
                continue
            }
            set vertices [trail_vertices $closed]
            for {set hostIndex 0} {$hostIndex < [llength $trails] && !$merged} {incr hostIndex} {
                if {$hostIndex == $closedIndex} {
                    continue
                }
                set host [lindex $trails $hostIndex]
                for {set hostPosition 0} {$hostPosition < [llength $host]} {incr hostPosition 2} {
                    set vertex [lindex $host $hostPosition]
                    if {[dict exists $vertices $vertex]} {
                        lset trails $hostIndex [splice $host $hostPosition $closed $vertex]
                        set trails [lreplace $trails $closedIndex $closedIndex]
                        set merged 1
                        break
                    }
                }
            }
        }
        if {!$merged} {
            return $trails
        }
    }
}

# Inserts the closed trail, turned to start at vertex, at a position of host.
proc axtune::euler::splice {host hostPosition closed vertex} {
    set position 0
    while {[lindex $closed $position] ne $vertex} {
        incr position 2
    }
    set turned [concat [lrange $closed $position end] [lrange $closed 1 $position]]
    return [concat [lrange $host 0 [expr {$hostPosition - 1}]] $turned [lrange $host [expr {$hostPosition + 1}] end]]
}

# CHECK

proc axtune::euler::check {edges paths} {
    set table [edge_table $edges]
    if {[catch {llength $paths}]} {
        return "the path list is not a Tcl list"
    }
    set seen [dict create]
    set number 0
    foreach path $paths {
        incr number
        if {[catch {llength $path} size] || $size < 3 || $size % 2 == 0} {
            return "path $number '$path' is not of the form {v0 id1 v1 ...}"
        }
        for {set k 1} {$k < $size} {incr k 2} {
            set id [lindex $path $k]
            if {![dict exists $table $id]} {
                return "path $number: unknown edge '$id'"
            }
            if {[dict exists $seen $id]} {
                return "path $number: edge '$id' is used a second time"
            }
            dict set seen $id 1
            lassign [dict get $table $id] gate a b
            set before [lindex $path [expr {$k - 1}]]
            set after [lindex $path [expr {$k + 1}]]
            if {!(($before eq $a && $after eq $b) || ($before eq $b && $after eq $a))} {
                return "path $number: edge '$id' joins $a and $b, not $before and $after"
            }
        }
    }
    set missing {}
    foreach id [dict keys $table] {
        if {![dict exists $seen $id]} {
            lappend missing $id
        }
    }
    if {[llength $missing]} {
        return "edges not covered: [join $missing {, }]"
    }
    return ""
}

# EXHAUSTIVE MINIMUM

# Identical fingers (same gate, same two vertices) form one class, and a state
# is the used count of every class with the vertex the open trail ends at.
proc axtune::euler::exhaustive_min {edges} {
    variable class_ends
    variable class_count
    variable incident
    variable open_memo
    variable start_memo
    set table [edge_table $edges]
    if {[dict size $table] == 0} {
        return 0
    }
    set classes [dict create]
    dict for {id edge} $table {
        lassign $edge gate a b
        dict incr classes [list $gate {*}[lsort [list $a $b]]]
    }
    set class_ends {}
    set class_count {}
    set incident [dict create]
    set index 0
    foreach key [lsort [dict keys $classes]] {
        lassign $key gate a b
        lappend class_ends [list $a $b]
        lappend class_count [dict get $classes $key]
        dict lappend incident $a $index
        if {$b ne $a} {
            dict lappend incident $b $index
        }
        incr index
    }
    array unset open_memo
    array unset start_memo
    array set open_memo {}
    array set start_memo {}
    set used [lrepeat [llength $class_count] 0]
    set result [new_trails $used]
    variable states [expr {[array size open_memo] + [array size start_memo]}]
    array unset open_memo
    array unset start_memo
    return $result
}

# Least number of trails that cover the unused edges.
proc axtune::euler::new_trails {used} {
    variable class_ends
    variable class_count
    variable start_memo
    if {[info exists start_memo($used)]} {
        return $start_memo($used)
    }
    if {$used eq $class_count} {
        return 0
    }
    set best Inf
    set index 0
    foreach ends $class_ends count $class_count taken $used {
        if {$taken < $count} {
            set next [lreplace $used $index $index [expr {$taken + 1}]]
            lassign $ends a b
            set value [continue_trail $next $b]
            if {$value < $best} {
                set best $value
            }
            if {$b ne $a} {
                set value [continue_trail $next $a]
                if {$value < $best} {
                    set best $value
                }
            }
        }
        incr index
    }
    set result [expr {1 + $best}]
    set start_memo($used) $result
    return $result
}

# Least number of further trails when the open trail ends at vertex.
proc axtune::euler::continue_trail {used vertex} {
    variable class_ends
    variable class_count
    variable incident
    variable open_memo
    set key [list $used $vertex]
    if {[info exists open_memo($key)]} {
        return $open_memo($key)
    }
    if {$used eq $class_count} {
        set open_memo($key) 0
        return 0
    }
    set best Inf
    if {[dict exists $incident $vertex]} {
        foreach index [dict get $incident $vertex] {
            set taken [lindex $used $index]
            if {$taken < [lindex $class_count $index]} {
                set next [lreplace $used $index $index [expr {$taken + 1}]]
                lassign [lindex $class_ends $index] a b
                set value [continue_trail $next [expr {$vertex eq $a ? $b : $a}]]
                if {$value < $best} {
                    set best $value
                    if {$best == 0} {
                        break
                    }
                }
            }
        }
    }
    if {$best > 0} {
        set value [new_trails $used]
        if {$value < $best} {
            set best $value
        }
    }
    set open_memo($key) $best
    return $best
}

# PLAIN MINIMUM

# Every edge order and orientation, without memory. Along one order the
# orientations are carried as the least trail count for each end vertex.
# A prefix that already needs as many trails as the best order found is cut.
proc axtune::euler::plain_min {edges} {
    variable plain_ends
    variable plain_best
    set table [edge_table $edges]
    set count [dict size $table]
    if {$count > 9} {
        error "euler: plain_min takes at most 9 edges, got $count"
    }
    if {$count == 0} {
        return 0
    }
    set plain_ends {}
    dict for {id edge} $table {
        lappend plain_ends [lrange $edge 1 2]
    }
    set plain_best [expr {$count + 1}]
    plain_extend [lrepeat $count 0] {} 0
    return $plain_best
}

proc axtune::euler::plain_extend {used costs depth} {
    variable plain_ends
    variable plain_best
    set count [llength $used]
    set index 0
    foreach ends $plain_ends taken $used {
        if {$plain_best == 1} {
            return
        }
        if {$taken} {
            incr index
            continue
        }
        lassign $ends a b
        set orientations [list $a $b]
        if {$b ne $a} {
            lappend orientations $b $a
        }
        set next [dict create]
        foreach {from to} $orientations {
            set value [expr {$count + 1}]
            if {[dict size $costs] == 0} {
                set value 1
            }
            dict for {end trails} $costs {
                set candidate [expr {$end eq $from ? $trails : $trails + 1}]
                if {$candidate < $value} {
                    set value $candidate
                }
            }
            if {![dict exists $next $to] || $value < [dict get $next $to]} {
                dict set next $to $value
            }
        }
        set least [tcl::mathfunc::min {*}[dict values $next]]
        if {$least < $plain_best} {
            if {$depth + 1 == $count} {
                set plain_best $least
            } else {
                plain_extend [lreplace $used $index $index 1] $next [expr {$depth + 1}]
            }
        }
        incr index
    }
}
