package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
source [file join $here .. axtune euler.tcl]
set caseFolder [file join $here cases euler]

proc case_edges {name} {
    global caseFolder
    return [axtune::euler::read_graph [file join $caseFolder $name.graph]]
}

# EVERY CASE

foreach file [lsort [glob -directory $caseFolder *.graph]] {
    set name [file rootname [file tail $file]]
    set edges [axtune::euler::read_graph $file]

    test euler-cover-$name "cover of $name is valid and least" -body {
        set paths [axtune::euler::cover $edges]
        set problem [axtune::euler::check $edges $paths]
        set minimum [axtune::euler::exhaustive_min $edges]
        if {$problem ne ""} {
            return "invalid cover: $problem"
        }
        if {[llength $paths] != $minimum} {
            return "[llength $paths] paths, least is $minimum"
        }
        return ok
    } -result ok

    if {[llength $edges] <= 9} {
        test euler-plain-$name "plain and memoised search agree on $name" -body {
            set memoised [axtune::euler::exhaustive_min $edges]
            set plain [axtune::euler::plain_min $edges]
            if {$memoised != $plain} {
                return "memoised $memoised, plain $plain"
            }
            return equal
        } -result equal
    }
}

# HAND-COMPUTED MINIMA

# The least count of a component is half its odd vertices, or 1 if it has none.
foreach {name minimum} {
    empty 0
    single_edge 1
    chain 1
    cycle 1
    star 3
    star_odd_hub 3
    complete_four 2
    many_odd 4
    bipartite_k33 3
    two_components 2
    three_components 3
    parallel_even_only 1
    parallel_odd_three 1
    fingers_hanging 1
    circuits_bridged 1
    walk_cuts_ring 2
    self_loop 1
    einvn_pull_up 1
    einvn_pull_down 1
    mux2_pull_down 1
    mux4_and_or 3
    mux4_transmission 4
} {
    test euler-hand-$name "hand-computed least cover of $name" -body {
        set edges [case_edges $name]
        list [llength [axtune::euler::cover $edges]] [axtune::euler::exhaustive_min $edges]
    } -result [list $minimum $minimum]
}

test euler-hand-breaks-mux4 "mux4_transmission has three diffusion breaks" -body {
    axtune::euler::breaks [axtune::euler::cover [case_edges mux4_transmission]]
} -result 3

test euler-hand-plain-star "plain search on the six-edge star" -body {
    axtune::euler::plain_min [case_edges star]
} -result 3

test euler-hand-einvn-path "einvn pull-up is one path from TE to Z" -body {
    axtune::euler::cover [case_edges einvn_pull_up]
} -result {{TE e2 VPWR e3 n1 e4 Z}}

test euler-hand-even-group-alone "an even group alone becomes one closed path" -body {
    axtune::euler::cover [case_edges parallel_even_only]
} -result {{VGND e2 Y e3 VGND}}

test euler-hand-hanging "groups off the remaining path are spliced in as pairs" -body {
    axtune::euler::cover [case_edges fingers_hanging]
} -result {{a e3 b e4 c e6 d e8 e e9 d e7 c e5 b}}

# COVER

test euler-cover-empty "no edges give no paths" -body {
    axtune::euler::cover {}
} -result {}

test euler-cover-single "a single edge is one path" -body {
    axtune::euler::cover {{d1 A Y VGND}}
} -result {{VGND d1 Y}}

test euler-cover-start-ab "path starts at the smaller odd vertex, a b" -body {
    axtune::euler::cover {{d1 A a b}}
} -result {{a d1 b}}

test euler-cover-start-ba "path starts at the smaller odd vertex, b a" -body {
    axtune::euler::cover {{d1 A b a}}
} -result {{a d1 b}}

test euler-cover-self-loop "a shorted device alone is one path" -body {
    axtune::euler::cover {{s1 A q q}}
} -result {{q s1 q}}

test euler-cover-three-fingers "three identical fingers are one path" -body {
    axtune::euler::cover {{f1 A a b} {f2 A a b} {f3 A a b}}
} -result {{a f2 b f3 a f1 b}}

test euler-cover-vertex-named-like-edge "edge ids equal to vertex names" -body {
    set edges {{a A b a} {b B b c} {c C c b} {x D x y} {y E y x} {z F x b}}
    set paths [axtune::euler::cover $edges]
    list [axtune::euler::check $edges $paths] [llength $paths]
} -result {{} 1}

test euler-cover-order "input order does not change the cover" -body {
    set edges [case_edges mux4_and_or]
    set shuffled [concat [lrange $edges 7 end] [lreverse [lrange $edges 0 6]]]
    expr {[axtune::euler::cover $edges] eq [axtune::euler::cover $shuffled]
        && [axtune::euler::cover $edges] eq [axtune::euler::cover [lreverse $edges]]}
} -result 1

test euler-cover-odd-group-kept-ab "odd group keeps the edge of an odd gate class, A B B" -body {
    set edges {{g1 A a b} {g2 B a b} {g3 B a b}}
    axtune::euler::reduce_parallel [axtune::euler::edge_table $edges] {g1 g2 g3}
} -result {g1 {{a g2 b g3 a}}}

test euler-cover-odd-group-kept-ba "odd group keeps the edge of an odd gate class, B A A" -body {
    set edges {{g1 B a b} {g2 A a b} {g3 A a b}}
    axtune::euler::reduce_parallel [axtune::euler::edge_table $edges] {g1 g2 g3}
} -result {g1 {{a g2 b g3 a}}}

# BREAKS

test euler-breaks-none "no paths, no breaks" -body {
    axtune::euler::breaks {}
} -result 0

test euler-breaks-one "one path, no breaks" -body {
    axtune::euler::breaks {{a e1 b}}
} -result 0

test euler-breaks-three "three paths, two breaks" -body {
    axtune::euler::breaks {{a e1 b} {c e2 d} {e e3 f}}
} -result 2

# CHECK

set checkEdges {{e1 A a b} {e2 B b c} {e3 C c d}}

test euler-check-valid "a valid cover gives no message" -body {
    axtune::euler::check $checkEdges {{d e3 c e2 b e1 a}}
} -result {}

test euler-check-missing "an uncovered edge is named" -body {
    axtune::euler::check $checkEdges {{a e1 b e2 c}}
} -result {edges not covered: e3}

test euler-check-twice "an edge used twice is named" -body {
    axtune::euler::check $checkEdges {{a e1 b e2 c e3 d} {a e1 b}}
} -result {path 2: edge 'e1' is used a second time}

test euler-check-junction "a wrong junction is named" -body {
    axtune::euler::check $checkEdges {{a e1 b e3 c e2 d}}
} -result {path 1: edge 'e3' joins c and d, not b and c}

test euler-check-unknown "an unknown edge is named" -body {
    axtune::euler::check $checkEdges {{a e1 b e9 c}}
} -result {path 1: unknown edge 'e9'}

test euler-check-shape "a path of even length is refused" -body {
    axtune::euler::check $checkEdges {{a e1 b e2}}
} -result {path 1 'a e1 b e2' is not of the form {v0 id1 v1 ...}}

test euler-check-vertex-only "a path without an edge is refused" -body {
    axtune::euler::check $checkEdges {a}
} -result {path 1 'a' is not of the form {v0 id1 v1 ...}}

test euler-check-empty "no paths for some edges leaves all uncovered" -body {
    axtune::euler::check $checkEdges {}
} -result {edges not covered: e1, e2, e3}

test euler-check-garbled "a path list that is not a list" -body {
    axtune::euler::check $checkEdges "\{a e1 b"
} -result {the path list is not a Tcl list}

# MALFORMED EDGES

test euler-malformed-short "an edge of three elements" -body {
    axtune::euler::cover {{e1 A a b} {e2 A a}}
} -returnCodes error -result {euler: malformed edge 'e2 A a': expected {id gate a b}}

test euler-malformed-long "an edge of five elements" -body {
    axtune::euler::cover {{e1 A a b c}}
} -returnCodes error -result {euler: malformed edge 'e1 A a b c': expected {id gate a b}}

test euler-malformed-empty-id "an edge with an empty id" -body {
    axtune::euler::cover {{{} A a b}}
} -returnCodes error -result {euler: malformed edge '{} A a b': empty id}

test euler-malformed-empty-vertex "an edge with an empty vertex" -body {
    axtune::euler::cover {{e1 A a {}}}
} -returnCodes error -result {euler: malformed edge 'e1 A a {}': empty gate or vertex name}

test euler-malformed-duplicate "two edges with one id" -body {
    axtune::euler::cover {{e1 A a b} {e1 B b c}}
} -returnCodes error -result {euler: malformed edge 'e1 B b c': duplicate id 'e1'}

test euler-malformed-garbled "an edge list that is not a list" -body {
    axtune::euler::cover "\{e1 A a b"
} -returnCodes error -result "euler: the edge list is not a Tcl list: '\{e1 A a b'"

test euler-malformed-exhaustive "the memoised search checks its edges" -body {
    axtune::euler::exhaustive_min {{e1 A a b} {e1 B b c}}
} -returnCodes error -result {euler: malformed edge 'e1 B b c': duplicate id 'e1'}

test euler-malformed-plain "the plain search checks its edges" -body {
    axtune::euler::plain_min {{e1 A a}}
} -returnCodes error -result {euler: malformed edge 'e1 A a': expected {id gate a b}}

test euler-malformed-check "check refuses malformed edges" -body {
    axtune::euler::check {{e1 A a}} {}
} -returnCodes error -result {euler: malformed edge 'e1 A a': expected {id gate a b}}

# SEARCH LIMITS

proc chain_edges {count} {
    set edges {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend edges [list e$i A n[expr {$i - 1}] n$i]
    }
    return $edges
}

test euler-plain-nine "plain search takes nine edges" -body {
    axtune::euler::plain_min [chain_edges 9]
} -result 1

test euler-plain-ten "plain search refuses ten edges" -body {
    axtune::euler::plain_min [chain_edges 10]
} -returnCodes error -result {euler: plain_min takes at most 9 edges, got 10}

test euler-exhaustive-empty "no edges need no trails" -body {
    list [axtune::euler::exhaustive_min {}] [axtune::euler::plain_min {}]
} -result {0 0}

# The memoised search must stay in seconds on 13-edge networks (R5). Its
# size is bounded by the count of states it remembers, not by a clock.
foreach name {mux4_and_or mux4_transmission} {
    test euler-exhaustive-states-$name "memoised search on $name remembers at most 200000 states" -body {
        axtune::euler::exhaustive_min [case_edges $name]
        set states $axtune::euler::states
        expr {$states <= 200000 ? "bounded" : "$states states"}
    } -result {bounded}
}

# PSEUDO-RANDOM GRAPHS

# A fixed linear congruential generator, so every Tcl build draws the same graphs.
proc random_graph {seed} {
    set state $seed
    set next {{state} {expr {($state * 1103515245 + 12345) % 2147483648}}}
    set state [apply $next $state]
    set count [expr {1 + $state % 9}]
    set state [apply $next $state]
    set vertices [expr {1 + $state % 6}]
    set edges {}
    for {set i 1} {$i <= $count} {incr i} {
        set state [apply $next $state]
        if {$i > 1 && $state % 4 == 0} {
            lappend edges [list e$i {*}[lrange [lindex $edges end] 1 3]]
            continue
        }
        set state [apply $next $state]
        set a v[expr {$state % $vertices}]
        set state [apply $next $state]
        set b v[expr {$state % $vertices}]
        set state [apply $next $state]
        lappend edges [list e$i G[expr {$state % 3}] $a $b]
    }
    return $edges
}

test euler-random "cover, memoised and plain search agree on 150 graphs" -body {
    set failures {}
    for {set seed 1} {$seed <= 150} {incr seed} {
        set edges [random_graph $seed]
        set paths [axtune::euler::cover $edges]
        set problem [axtune::euler::check $edges $paths]
        set memoised [axtune::euler::exhaustive_min $edges]
        set plain [axtune::euler::plain_min $edges]
        if {$problem ne "" || [llength $paths] != $memoised || $memoised != $plain} {
            lappend failures "seed $seed: [llength $paths] paths, memoised $memoised, plain $plain $problem"
        }
    }
    join $failures \n
} -result {}

# GRAPH FILES

test euler-read-ids "edge ids come from line numbers" -body {
    case_edges einvn_pull_up
} -result {{e2 TE_B VPWR TE} {e3 A VPWR n1} {e4 TE_B n1 Z}}

test euler-read-missing "a missing graph file" -body {
    axtune::euler::read_graph [file join $caseFolder no_such.graph]
} -returnCodes error -match glob -result {euler: cannot read graph file *no_such.graph: *}

test euler-read-two-fields "a line with two fields" -body {
    axtune::euler::read_graph [file join $caseFolder bad two_fields.graph]
} -returnCodes error -match glob -result {euler: graph file *two_fields.graph line 3: expected 'gate a b', got 'B Y'}

test euler-read-four-fields "a line with four fields" -body {
    axtune::euler::read_graph [file join $caseFolder bad four_fields.graph]
} -returnCodes error -match glob -result {euler: graph file *four_fields.graph line 1: expected 'gate a b', got 'A Y VGND extra'}

cleanupTests
