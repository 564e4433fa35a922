package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. axtune order.tcl]

set case_folder [file join [file dirname [info script]] cases order]

proc read_case {name} {
    global case_folder
    set channel [open [file join $case_folder $name.case]]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    set case [join $lines \n]
    if {[catch {dict size $case}]} {
        error "case $name is not a dict"
    }
    return $case
}

# Every index of each sequence once and in order, shared columns on equal
# gates, and unmatched up gates before unmatched down gates between shares.
proc check_columns {up down columns} {
    set next_up 0
    set next_down 0
    set since_shared {}
    foreach column $columns {
        if {[llength $column] != 2} {
            return "column '$column' is not a pair"
        }
        lassign $column up_index down_index
        if {$up_index == -1 && $down_index == -1} {
            return "column '$column' is empty"
        }
        if {$up_index != -1} {
            if {$up_index != $next_up} {
                return "up index $up_index where $next_up was due"
            }
            incr next_up
        }
        if {$down_index != -1} {
            if {$down_index != $next_down} {
                return "down index $down_index where $next_down was due"
            }
            incr next_down
        }
        if {$up_index != -1 && $down_index != -1} {
            if {[lindex $up $up_index] ne [lindex $down $down_index]} {
                return "column '$column' shares [lindex $up $up_index] with [lindex $down $down_index]"
            }
            set since_shared {}
        } elseif {$up_index != -1} {
            if {"down" in $since_shared} {
                return "up index $up_index after an unmatched down gate"
            }
            lappend since_shared up
        } else {
            lappend since_shared down
        }
    }
    if {$next_up != [llength $up] || $next_down != [llength $down]} {
        return "columns hold $next_up of [llength $up] up and $next_down of [llength $down] down gates"
    }
    return ok
}

proc shared_pairs {columns} {
    set pairs {}
    foreach column $columns {
        lassign $column up_index down_index
        if {$up_index != -1 && $down_index != -1} {
            lappend pairs $up_index $down_index
        }
    }
    return $pairs
}

# Every matching of the two sequences, each as a flat list of index pairs.
proc all_matchings {up down up_from down_from} {
    set matchings [list {}]
    for {set i $up_from} {$i < [llength $up]} {incr i} {
        for {set j $down_from} {$j < [llength $down]} {incr j} {
            if {[lindex $up $i] eq [lindex $down $j]} {
                foreach rest [all_matchings $up $down [expr {$i + 1}] [expr {$j + 1}]] {
                    lappend matchings [list $i $j {*}$rest]
                }
            }
        }
    }
    return $matchings
}

proc earlier {first second} {
    foreach one $first other $second {
        if {$one < $other} {
            return 1
        }
        if {$one > $other} {
            return 0
        }
    }
    return 0
}

# The largest matching, and of those the lexicographically least.
proc brute_force_alignment {up down} {
    set best {}
    foreach matching [all_matchings $up $down 0 0] {
        if {[llength $matching] > [llength $best]
                || ([llength $matching] == [llength $best] && [earlier $matching $best])} {
            set best $matching
        }
    }
    return $best
}

proc random_sequence {length} {
    set sequence {}
    for {set i 0} {$i < $length} {incr i} {
        lappend sequence [lindex {A B C} [expr {int(rand() * 3)}]]
    }
    return $sequence
}

# WEIGHTS

test order-weights-1 {each side word gives its weight} -body {
    axtune::order::weights {
        {1 A a b} {2 B a b} {3 C a b} {4 D a b} {5 E a b} {6 F a b}
    } {A left B right C top D bottom E both}
} -result {1 -1 2 1 3 0 4 0 5 0 6 0}

test order-weights-2 {a gate net that is not a port weighs 0} -body {
    axtune::order::weights {{7 net1 a b} {8 A b c}} {A right Z left}
} -result {7 0 8 1}

test order-weights-3 {an unknown side word is an error naming the net} -body {
    axtune::order::weights {{1 A a b}} {A left S middle}
} -returnCodes error -result {order: net 'S' has side 'middle', not one of left, right, top, bottom or both}

test order-weights-4 {side words are lower case} -body {
    axtune::order::weights {{1 A a b}} {A Left}
} -returnCodes error -match glob -result {*net 'A' has side 'Left'*}

test order-weights-5 {sides that are not net and side pairs fail} -body {
    axtune::order::weights {{1 A a b}} {A left B}
} -returnCodes error -match glob -result {order: pin sides are not pairs*}

test order-weights-6 {a net given two sides fails} -body {
    axtune::order::weights {{1 A a b}} {A left A right}
} -returnCodes error -result {order: pin sides name a net twice: A left A right}

test order-weights-7 {an edge without four elements fails} -body {
    axtune::order::weights {{1 A a}} {A left}
} -returnCodes error -result {order: edge '1 A a' is not {id gate a b}}

test order-weights-8 {an edge id given twice fails} -body {
    axtune::order::weights {{1 A a b} {1 B b c}} {}
} -returnCodes error -result {order: edge id '1' appears twice}

test order-weights-9 {no edges give no weights} -body {
    axtune::order::weights {} {A left}
} -result {}

test order-weights-10 {no sides leave every edge at 0} -body {
    axtune::order::weights {{1 A a b} {2 B b c}} {}
} -result {1 0 2 0}

# DIRECTION

set unit_weights {l -1 r 1 m 0}

test order-direction-1 {a sum of -1 is L in both orders} -body {
    list [axtune::order::direction {a l b l c r d} $unit_weights] \
        [axtune::order::direction {a r b l c l d} $unit_weights]
} -result {L L}

test order-direction-2 {a sum of +1 is R in both orders} -body {
    list [axtune::order::direction {a r b r c l d} $unit_weights] \
        [axtune::order::direction {a l b r c r d} $unit_weights]
} -result {R R}

test order-direction-3 {a left and a right edge sum to M} -body {
    list [axtune::order::direction {a l b r c} $unit_weights] \
        [axtune::order::direction {a r b l c} $unit_weights]
} -result {M M}

test order-direction-4 {edges of weight 0 only are M} -body {
    axtune::order::direction {a m b m c} $unit_weights
} -result M

test order-direction-5 {one edge of each sign} -body {
    list [axtune::order::direction {a l b} $unit_weights] \
        [axtune::order::direction {a r b} $unit_weights]
} -result {L R}

test order-direction-6 {a lone vertex has no edges and is M} -body {
    axtune::order::direction {a} $unit_weights
} -result M

test order-direction-7 {an empty path fails} -body {
    axtune::order::direction {} $unit_weights
} -returnCodes error -result {order: path '' does not alternate vertices and edges}

test order-direction-8 {a path ending on an edge fails} -body {
    axtune::order::direction {a l b r} $unit_weights
} -returnCodes error -result {order: path 'a l b r' does not alternate vertices and edges}

test order-direction-9 {an edge without a weight fails} -body {
    axtune::order::direction {a l b x c} $unit_weights
} -returnCodes error -result {order: edge 'x' of path 'a l b x c' has no weight}

# SUB-CELLS

test order-subcells-1 {R, M, L come out as L, M, R} -body {
    axtune::order::subcells {{a r b} {c m d} {e l f}} $unit_weights
} -result {{e l f} {c m d} {a r b}}

test order-subcells-2 {L, M, R stay as they are} -body {
    axtune::order::subcells {{e l f} {c m d} {a r b}} $unit_weights
} -result {{e l f} {c m d} {a r b}}

test order-subcells-3 {an L and an R in both orders} -body {
    list [axtune::order::subcells {{a r b} {c l d}} $unit_weights] \
        [axtune::order::subcells {{c l d} {a r b}} $unit_weights]
} -result {{{c l d} {a r b}} {{c l d} {a r b}}}

test order-subcells-4 {each class keeps the input order} -body {
    axtune::order::subcells {
        {r1 r r1x} {m1 m m1x} {l1 l l1x} {r2 r r2x l r2y r r2z} {l2 l l2x} {m2 l m2x r m2y} {l3 r l3x l l3y l l3z}
    } $unit_weights
} -result {{l1 l l1x} {l2 l l2x} {l3 r l3x l l3y l l3z} {m1 m m1x} {m2 l m2x r m2y} {r1 r r1x} {r2 r r2x l r2y r r2z}}

test order-subcells-5 {no paths give no sub-cells} -body {
    axtune::order::subcells {} $unit_weights
} -result {}

test order-subcells-6 {one path is returned alone} -body {
    axtune::order::subcells {{a r b}} $unit_weights
} -result {{a r b}}

test order-subcells-7 {a garbled path fails} -body {
    axtune::order::subcells {{a r b} {c m}} $unit_weights
} -returnCodes error -match glob -result {*path 'c m' does not alternate*}

# GATES

test order-gates-1 {gates come in path order, with repeats} -body {
    axtune::order::gates {x 3 y 1 z 2 w} {{1 A y z} {2 B z w} {3 A x y}}
} -result {A A B}

test order-gates-2 {a lone vertex has no gates} -body {
    axtune::order::gates {x} {{1 A x y}}
} -result {}

test order-gates-3 {an edge missing from the edges fails} -body {
    axtune::order::gates {x 1 y 9 z} {{1 A x y}}
} -returnCodes error -result {order: edge '9' of path 'x 1 y 9 z' is not among the edges}

test order-gates-4 {a garbled edge fails} -body {
    axtune::order::gates {x 1 y} {{1 A x}}
} -returnCodes error -match glob -result {*is not {id gate a b}}

# ALIGNMENT

test order-align-1 {identical sequences share every column} -body {
    axtune::order::align {A B C} {A B C}
} -result {{0 0} {1 1} {2 2}}

test order-align-2 {an empty pull-down leaves one column per pull-up gate} -body {
    axtune::order::align {A B} {}
} -result {{0 -1} {1 -1}}

test order-align-3 {an empty pull-up leaves one column per pull-down gate} -body {
    axtune::order::align {} {A B}
} -result {{-1 0} {-1 1}}

test order-align-4 {two empty sequences give no columns} -body {
    axtune::order::align {} {}
} -result {}

test order-align-5 {einvn-like stacks share TE_B and A} -body {
    axtune::order::align {TE_B A TE_B} {TE_B A TE}
} -result {{0 0} {1 1} {2 -1} {-1 2}}

test order-align-6 {no common gate puts up gates first} -body {
    axtune::order::align {A B} {C D}
} -result {{0 -1} {1 -1} {-1 0} {-1 1}}

test order-align-7 {unmatched up gates come before unmatched down gates between shares} -body {
    axtune::order::align {A X B} {A Y B}
} -result {{0 0} {1 -1} {-1 1} {2 2}}

test order-align-8 {a crossing pair shares the earliest up gate} -body {
    list [axtune::order::align {A B} {B A}] [axtune::order::align {B A} {A B}]
} -result {{{-1 0} {0 1} {1 -1}} {{-1 0} {0 1} {1 -1}}}

test order-align-9 {repeated gates share the earliest match} -body {
    axtune::order::align {A A B} {A B A}
} -result {{0 0} {-1 1} {1 2} {2 -1}}

test order-align-10 {a repeated gate against one partner takes the first} -body {
    list [axtune::order::align {S S} {S}] [axtune::order::align {S} {S S}]
} -result {{{0 0} {1 -1}} {{0 0} {-1 1}}}

test order-align-11 {gate names are compared whole} -body {
    axtune::order::align {A1 B} {A B}
} -result {{0 -1} {-1 0} {1 1}}

test order-align-12 {short sequences match the brute force count and choice} -body {
    expr {srand(20260101)}
    set problems {}
    for {set trial 0} {$trial < 300} {incr trial} {
        set up [random_sequence [expr {int(rand() * 6)}]]
        set down [random_sequence [expr {int(rand() * 6)}]]
        set columns [axtune::order::align $up $down]
        set check [check_columns $up $down $columns]
        set expected [brute_force_alignment $up $down]
        set got [shared_pairs $columns]
        if {$check ne "ok"} {
            lappend problems [list $up $down $check]
        } elseif {[llength $got] != [llength $expected]} {
            lappend problems [list $up $down "[expr {[llength $got] / 2}] shared, [expr {[llength $expected] / 2}] possible"]
        } elseif {$got ne $expected} {
            lappend problems [list $up $down "shared $got, earliest is $expected"]
        }
    }
    set problems
} -result {}

test order-align-13 {the column checker itself refuses a bad alignment} -body {
    list [check_columns {A B} {A B} {{0 0} {1 1}}] \
        [check_columns {A B} {A C} {{0 0} {1 1}}] \
        [check_columns {A B} {A C} {{0 0} {-1 1} {1 -1}}] \
        [check_columns {A B} {A B} {{0 0}}]
} -result {ok {column '1 1' shares B with C} {up index 1 after an unmatched down gate} {columns hold 1 of 2 up and 1 of 2 down gates}}

# CASES

test order-case-1 {einvn-like networks from weights to columns} -body {
    set case [read_case einvn_like]
    set sides [dict get $case sides]
    set result {}
    foreach network {up down} {
        set edges [dict get $case ${network}_edges]
        set weights [axtune::order::weights $edges $sides]
        set directions {}
        set gates {}
        foreach path [axtune::order::subcells [dict get $case ${network}_paths] $weights] {
            lappend directions [axtune::order::direction $path $weights]
            lappend gates {*}[axtune::order::gates $path $edges]
        }
        dict set result ${network}_directions $directions
        dict set result ${network}_gates $gates
    }
    dict set result columns [axtune::order::align \
        [dict get $result up_gates] [dict get $result down_gates]]
    set mismatches {}
    dict for {key value} $result {
        if {$value ne [dict get $case $key]} {
            lappend mismatches $key $value
        }
    }
    set mismatches
} -result {}

test order-case-2 {four sub-cells given R, M, L, M come out L, M, M, R} -body {
    set case [read_case four_subcells]
    set edges [dict get $case edges]
    set paths [dict get $case paths]
    set weights [axtune::order::weights $edges [dict get $case sides]]
    set directions {}
    set gates {}
    foreach path $paths {
        lappend directions [axtune::order::direction $path $weights]
        lappend gates [axtune::order::gates $path $edges]
    }
    set expected_order {}
    foreach index [dict get $case order] {
        lappend expected_order [lindex $paths $index]
    }
    set expected_gates {}
    foreach path_gates [dict get $case gates] {
        lappend expected_gates [list {*}$path_gates]
    }
    list [expr {$directions eq [dict get $case directions]}] \
        [expr {$gates eq $expected_gates}] \
        [expr {[axtune::order::subcells $paths $weights] eq $expected_order}]
} -result {1 1 1}

cleanupTests
