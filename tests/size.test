package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
source [file join $here .. axtune size.tcl]
set cases [file join $here cases size]

set ladder {0.15 0.16 0.17 0.18 0.20 0.25 0.36 0.60}
set one_group {n {type nfet row down maximum 1.5}}
set even {tt 0.0 ss 0.0}

# A result that the evaluator does not object to, with one leak and one
# delay ratio at both corners.
proc result {leak delay {tracks 5}} {
    return [dict create feasible 1 reason "" leak [list tt $leak ss $leak] delay [list tt $delay ss $delay] \
        tracks $tracks]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc refusal {reason} {
    return [dict create refused 1 reason $reason]
}

# Evaluates a round one point at a time with a model, a command prefix that
# takes one point and gives its result. Its results give no side states, so
# every round is timed at all of them.
proc each {model points sides} {
    set results {}
    foreach point $points {
        lappend results [{*}$model $point]
    }
    return $results
}

proc keep_line {line} {
    lappend ::lines $line
}

# Runs a search of the model with the progress lines kept in ::lines. The
# options given override the area bound of 6 and d = 0 at both corners.
proc run {groups start model args} {
    set ::lines {}
    return [axtune::size::search $groups $start [list each $model] \
        -area 6 -disagreement {tt 0.0 ss 0.0} -print keep_line {*}$args]
}

proc sizes_of {entry group} {
    set sizes [dict get $entry point $group]
    return [list [dict get $sizes w] [dict get $sizes l] [dict get $sizes fingers]]
}

proc chosen_move {search} {
    set chosen [dict get $search chosen]
    return [expr {$chosen eq "" ? "" : [dict get $chosen move]}]
}

# The entries of one round, or of one move of it.
proc entries {search round {move *}} {
    set found {}
    foreach entry [dict get $search points] {
        if {[dict get $entry round] == $round && [string match $move [dict get $entry move]]} {
            lappend found $entry
        }
    }
    return $found
}

proc move_names {moves} {
    set names {}
    foreach move $moves {
        lappend names "[lindex $move 0] [lindex $move 1]"
    }
    return $names
}

proc one_finger {w l} {
    return [list n [dict create w $w l $l fingers 1]]
}

# A made-up cell of one nfet group with the delay ratio 0.75 / W at L =
# 0.15, growing with L. Its leakage comes from a command that gives one
# finger's current at an L and finger W.
proc cell_model {current point} {
    set sizes [dict get $point n]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set fingers [dict get $sizes fingers]
    set leak [expr {$fingers * [{*}$current $l [expr {$w / $fingers}]]}]
    return [result $leak [expr {0.75 / $w * $l / 0.15}]]
}

# LEAKAGE BINS

# One finger's current grows with W and L but for a bin at 0.81 um, one
# grid step wide, that leaks 0.3 times as much.
proc bin_current {l w} {
    set current [expr {$w * $l / 0.15}]
    if {[axtune::size::nm $w] == 810} {
        set current [expr {0.3 * $current}]
    }
    return $current
}

# The device map of bin_current at every ladder L, on the 0.005 um finger
# grid, with the ss current twice the tt current.
proc bin_map {} {
    global ladder
    set map [dict create]
    foreach l $ladder {
        for {set w 420} {$w <= 1500} {incr w 5} {
            set current [bin_current $l [expr {$w / 1000.0}]]
            dict set map nfet $l [expr {$w / 1000.0}] [dict create tt $current ss [expr {2 * $current}]]
        }
    }
    return $map
}

test size-bin-edge-found "the bin edge above finds a bin one grid step wide (R18)" -body {
    set search [run $one_group [one_finger 0.72 0.15] {cell_model bin_current} -map [bin_map]]
    list [dict get $search converged] [chosen_move $search] [sizes_of [dict get $search chosen] n]
} -result {1 {n bin_above} {0.81 0.15 1}}

test size-bin-edge-jumped "without the map the W steps jump over the bin (R18)" -body {
    set search [run $one_group [one_finger 0.72 0.15] {cell_model bin_current}]
    set visited 0
    foreach entry [dict get $search points] {
        if {[lindex [sizes_of $entry n] 0] == 0.81} {
            incr visited
        }
    }
    list [sizes_of [lindex [entries $search 1 {n w_up}] 0] n] $visited \
        [dict get $search converged] [sizes_of [dict get $search chosen] n]
} -result {{0.88 0.15 1} 0 1 {0.69 0.15 1}}

test size-bin-edges-grid "the bin edges skip finger Ws off the grid of a one-finger W" -body {
    axtune::size::bin_edges $one_group [one_finger 0.72 0.15] n \
        [axtune::size::normalise_map [bin_map]]
} -result {710 810}

test size-bin-edges-none "a finger W in its bin has no edge on either side" -body {
    axtune::size::bin_edges $one_group [one_finger 0.81 0.15] n \
        [axtune::size::normalise_map [bin_map]]
} -result {{} {}}

test size-bin-edges-outside "a finger W that the map does not hold has no edges" -body {
    axtune::size::bin_edges {n {type nfet row down maximum 2.0}} [one_finger 1.6 0.15] n \
        [axtune::size::normalise_map [bin_map]]
} -result {{} {}}

test size-bin-edges-fingers "the bin edge of two fingers doubles the finger W" -body {
    set groups {n {type nfet row down maximum 2.0}}
    set point {n {w 1.44 l 0.15 fingers 2}}
    axtune::size::bin_edges $groups $point n [axtune::size::normalise_map [bin_map]]
} -result {715 810}

# REFUSED POINTS

# The leakage falls and the delay grows with L. The generator refuses any
# point of 0.84 um.
proc refusing_model {point} {
    set sizes [dict get $point n]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    if {[axtune::size::nm $w] == 840} {
        return [refusal "no room for the spill track"]
    }
    return [result [expr {$w * 0.15 / $l}] [expr {0.75 / $w * $l / 0.15}]]
}

test size-refused-round-goes-on "a refused move leaves the round to accept another (R19)" -body {
    set search [run $one_group [one_finger 1.0 0.15] refusing_model]
    set refused [lindex [entries $search 1 {n w_down}] 0]
    list [dict get $refused result] [lindex $::lines 0] \
        [expr {[dict get $search rounds] > 1}] [expr {[dict get $search chosen] ne ""}]
} -result {{refused 1 reason {no room for the spill track} feasible 0}\
    {size round 1, phase 2, leak tt 0.8824 ss 0.8824, delay tt 0.8500 ss 0.8500, 8 evaluations, accepted n l_up}\
    1 1}

test size-refused-start "a refused start gives way to a simulated point" -body {
    set search [run $one_group [one_finger 0.84 0.15] refusing_model]
    list [lindex $::lines 0] [dict get [dict get $search chosen] result feasible]
} -match glob -result {{size round 1, phase 1, *, accepted n l_up_w_up} 1}

# DELAY OF EVERY ARC

# The data arc speeds up with W and the select arc slows as L grows, while
# the leakage falls with L. The delay ratio is the larger of the two, or
# the data arc's alone.
proc arc_model {arcs point} {
    set sizes [dict get $point n]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set delay [expr {0.8 / $w}]
    if {"select" in $arcs} {
        set delay [expr {max($delay, 0.95 * $l / 0.15)}]
    }
    return [result [expr {$w * 0.15 / $l}] $delay]
}

test size-slower-arc-limit "an arc that slows with L holds L at 0.17 (R20)" -body {
    set search [run $one_group [one_finger 1.0 0.15] {arc_model {data select}}]
    set first [lindex [entries $search 1 {n l_up}] 0]
    list [sizes_of $first n] [dict get $first result feasible] [dict get $first result reason] \
        [sizes_of [dict get $search chosen] n]
} -result {{1.0 0.17 1} 1 {} {0.73 0.17 1}}

test size-slower-arc-reason "the point past the select arc's limit names the delay over the bound (R20)" -body {
    set search [run $one_group [one_finger 1.0 0.15] {arc_model {data select}}]
    set found {}
    foreach entry [dict get $search points] {
        lassign [sizes_of $entry n] w l
        if {$l == 0.18 && 0.8 / $w <= 1.10} {
            lappend found [dict get $entry result reason]
        }
    }
    lsort -unique $found
} -result {{delay ratio 1.1400 at tt over 1.1000 and delay ratio 1.1400 at ss over 1.1000}}

test size-data-arc-only "timed on the data arc alone the search takes a longer L" -body {
    set search [run $one_group [one_finger 1.0 0.15] {arc_model data}]
    sizes_of [dict get $search chosen] n
} -result {0.73 0.6 1}

# DELAY BOUND

proc bound_result {ratio} {
    return [dict create feasible 1 reason "" leak {tt 0.5 ss 0.5} delay [list tt $ratio ss 1.0] tracks 5]
}

proc judged_at {d over} {
    set ratio [expr {1.10 / (1 + max(0, $d)) + $over}]
    set judgement [axtune::size::judge [bound_result $ratio] [list tt $d ss 0.0] 6]
    return [dict get $judgement result feasible]
}

test size-bound-values "the bound is 1.10 / (1 + d) and a negative d counts as 0" -body {
    list [expr {[axtune::size::bound 0.02] == 1.10 / 1.02}] [expr {[axtune::size::bound -0.01] == 1.10}]
} -result {1 1}

test size-bound-exact-positive "a delay ratio of exactly 1.10 / 1.02 is feasible at d = 0.02 (R21)" -body {
    judged_at 0.02 0
} -result 1

test size-bound-over-positive "a delay ratio 0.0001 over 1.10 / 1.02 is not (R21)" -body {
    judged_at 0.02 0.0001
} -result 0

test size-bound-exact-negative "a delay ratio of exactly 1.10 is feasible at d = -0.01 (R21)" -body {
    judged_at -0.01 0
} -result 1

test size-bound-over-negative "a delay ratio of 1.1001 is not feasible at d = -0.01 (R21)" -body {
    judged_at -0.01 0.0001
} -result 0

test size-bound-reason "the reason names the corner, the ratio and its bound" -body {
    dict get [axtune::size::judge [bound_result 1.0785] {tt 0.02 ss 0.0} 6] result reason
} -result {delay ratio 1.0785 at tt over 1.0784}

# The start sits exactly on or just over the bound at tt with d = 0.02, and
# every other point leaks more.
proc start_on_bound {over point} {
    if {[dict get $point n w] == 1.0} {
        return [bound_result [expr {1.10 / (1 + 0.02) + $over}]]
    }
    return [dict create feasible 1 reason "" leak {tt 2.0 ss 2.0} delay {tt 1.0 ss 1.0} tracks 5]
}

test size-bound-search-exact "a search whose start is on the bound keeps it" -body {
    set search [run $one_group [one_finger 1.0 0.15] {start_on_bound 0} -disagreement {tt 0.02 ss 0.0}]
    chosen_move $search
} -result start

test size-bound-search-over "a start 0.0001 over the bound gives way to a feasible point" -body {
    set search [run $one_group [one_finger 1.0 0.15] {start_on_bound 0.0001} -disagreement {tt 0.02 ss 0.0}]
    list [lindex $::lines 0] [chosen_move $search]
} -match glob -result {{size round 1, phase 1, *, accepted n w_up} {n w_up}}

test size-area-exact "a cell as wide as the area bound is feasible and one track more is not" -body {
    list [dict get [axtune::size::judge [result 0.5 1.0 6] $even 6] result feasible] \
        [dict get [axtune::size::judge [result 0.5 1.0 7] $even 6] result reason] \
        [dict get [axtune::size::judge [result 0.5 1.0 7] $even 6] excess]
} -result {1 {7 tracks over 6} 0.1}

test size-ratio-zero "a leak ratio of 0 is judged and one of -0.0001 is refused" -body {
    list [dict get [axtune::size::judge [result 0.0 1.0] $even 6] class] \
        [catch {axtune::size::judge [result -0.0001 1.0] $even 6} message] $message
} -result {0 1 {size: the leak ratio at tt is '-0.0001'}}

test size-evaluator-infeasible "a point that the evaluator marks infeasible keeps its reason" -body {
    set marked [dict create feasible 0 reason "in the pfet bin defect" leak {tt 0.5 ss 0.5} \
        delay {tt 1.2 ss 1.0} tracks 5]
    set judgement [axtune::size::judge $marked $even 6]
    list [dict get $judgement class] [dict get $judgement result feasible] [dict get $judgement result reason]
} -result {1 0 {in the pfet bin defect and delay ratio 1.2000 at tt over 1.1000}}

# BEST OF A ROUND

# Every point leaks 1.5 but the start and the two W steps of the first
# round, whose leakage the table gives.
proc table_model {table point} {
    set w [axtune::size::um [axtune::size::nm [dict get $point n w]]]
    set leak 1.5
    if {$w == 1.0} {
        set leak 1.0
    }
    dict for {where value} $table {
        if {$w == $where} {
            set leak $value
        }
    }
    return [result $leak 1.0]
}

test size-best-first "the better move wins when it comes first in the order" -body {
    chosen_move [run $one_group [one_finger 1.0 0.15] {table_model {1.16 0.8 0.84 0.9}}]
} -result {n w_up}

test size-best-second "the better move wins when it comes second in the order" -body {
    chosen_move [run $one_group [one_finger 1.0 0.15] {table_model {1.16 0.9 0.84 0.8}}]
} -result {n w_down}

test size-best-tie "of two equal moves the earlier one wins" -body {
    chosen_move [run $one_group [one_finger 1.0 0.15] {table_model {1.16 0.8 0.84 0.8}}]
} -result {n w_up}

proc judged {leak delay {tracks 5}} {
    return [axtune::size::judge [result $leak $delay $tracks] {tt 0.0 ss 0.0} 6]
}

test size-rank-excess "in phase 1 the smaller excess is better" -body {
    list [axtune::size::better 1 [judged 0.5 1.2] [judged 0.5 1.3]] \
        [axtune::size::better 1 [judged 0.5 1.3] [judged 0.5 1.2]]
} -result {1 0}

test size-rank-refused "a refused point ranks behind every simulated point" -body {
    set refused [axtune::size::judge [refusal "no route"] {tt 0.0 ss 0.0} 6]
    list [axtune::size::better 1 [judged 0.5 9.0 40] $refused] \
        [axtune::size::better 1 $refused [judged 0.5 9.0 40]] [axtune::size::better 1 $refused $refused]
} -result {1 0 0}

# Bound 9 tracks: 11 tracks are 0.2 of excess and 10 tracks 0.1.
test size-rank-refused-width "a refused point nearer the area bound ranks first, in both orders" -body {
    set wider [axtune::size::judge [dict merge [refusal "width 11 tracks over the bound of 9"] {tracks 11}] {tt 0.0 ss 0.0} 9]
    set narrower [axtune::size::judge [dict merge [refusal "width 10 tracks over the bound of 9"] {tracks 10}] {tt 0.0 ss 0.0} 9]
    list [axtune::size::better 1 $narrower $wider] [axtune::size::better 1 $wider $narrower] \
        [axtune::size::better 1 [judged 0.5 9.0 40] $narrower] [axtune::size::better 1 $narrower [judged 0.5 9.0 40]]
} -result {1 0 1 0}

# The generator refuses a point with no width, and a point within the area
# bound is refused for another reason. Both rank behind a point over it.
test size-rank-refused-other "a point refused for another reason ranks behind one refused over the area bound, in both orders" -body {
    set wider [axtune::size::judge [dict merge [refusal "width 11 tracks over the bound of 9"] {tracks 11}] {tt 0.0 ss 0.0} 9]
    set unrouted [axtune::size::judge [refusal "generator: no route"] {tt 0.0 ss 0.0} 9]
    set defect [axtune::size::judge [dict merge [refusal "bin defect"] {tracks 9}] {tt 0.0 ss 0.0} 9]
    list [axtune::size::better 1 $wider $unrouted] [axtune::size::better 1 $unrouted $wider] \
        [axtune::size::better 1 $wider $defect] [axtune::size::better 1 $defect $wider] \
        [axtune::size::better 1 $defect $unrouted] [axtune::size::better 1 $unrouted $defect]
} -result {1 0 1 0 0 0}

test size-rank-refused-garbled-tracks "a refused point with garbled tracks fails" -body {
    axtune::size::judge [dict merge [refusal "width"] {tracks 1x}] {tt 0.0 ss 0.0} 9
} -returnCodes error -result {size: the result has tracks '1x'}

test size-rank-feasible "in phase 1 a feasible point beats any excess and the lower leak breaks a tie" -body {
    list [axtune::size::better 1 [judged 0.9 1.0] [judged 0.1 1.1001]] \
        [axtune::size::better 1 [judged 0.8 1.0] [judged 0.9 1.0]]
} -result {1 1}

test size-rank-phase-2 "in phase 2 only a feasible point of a lower objective is better" -body {
    list [axtune::size::better 2 [judged 0.8 1.0] [judged 0.9 1.0]] \
        [axtune::size::better 2 [judged 0.9 1.0] [judged 0.9 1.0]] \
        [axtune::size::better 2 [judged 0.1 1.2] [judged 0.9 1.0]]
} -result {1 0 0}

test size-phase-1-start "the search leaves an infeasible start and then lowers the leakage" -body {
    set search [run $one_group [one_finger 0.6 0.15] {cell_model bin_current}]
    list [lindex $::lines 0] [string match "size round *, phase 2, *" [lindex $::lines end-1]] \
        [sizes_of [dict get $search chosen] n]
} -match glob -result {{size round 1, phase 1, leak tt 0.7600 *, accepted n w_up} 1 {0.69 0.15 1}}

# JOBS

set three_groups {
    n {type nfet row down maximum 2.0}
    s {type nfet row down maximum 2.0}
    p {type pfet row up maximum 2.0}
}
set three_start {
    n {w 0.84 l 0.15 fingers 2}
    s {w 0.6 l 0.15 fingers 1}
    p {w 1.0 l 0.15 fingers 1}
}

# One finger's current, with a pfet bin at 0.73 um.
proc group_current {type l w} {
    set current [expr {$w * 0.15 / $l * ($type eq "pfet" ? 1.5 : 1.0)}]
    if {$type eq "pfet" && [axtune::size::nm $w] == 730} {
        set current [expr {0.5 * $current}]
    }
    return $current
}

proc group_map {} {
    global ladder
    set map [dict create]
    foreach type {nfet pfet} {
        foreach l $ladder {
            for {set w 420} {$w <= 2000} {incr w 5} {
                set current [group_current $type $l [expr {$w / 1000.0}]]
                dict set map $type $l [expr {$w / 1000.0}] [dict create tt $current ss [expr {1.8 * $current}]]
            }
        }
    }
    return $map
}

proc three_model {point} {
    set leak 0.0
    foreach {group type} {n nfet s nfet p pfet} {
        dict with point $group {
            set leak [expr {$leak + $fingers * [group_current $type $l [expr {$w / $fingers}]]}]
        }
        set w_$group [dict get $point $group w]
        set l_$group [dict get $point $group l]
    }
    set pull_down [expr {0.5 / $w_n * $l_n / 0.15 + 0.3 / $w_s * $l_s / 0.15}]
    set pull_up [expr {0.9 / $w_p * $l_p / 0.15}]
    set delay [expr {max($pull_down, $pull_up)}]
    set tracks [expr {4 + int(ceil(($w_n + $w_s + $w_p) / 1.5))}]
    return [dict create feasible 1 reason "" leak [list tt [expr {$leak / 2.5}] ss [expr {$leak / 2.6}]] \
        delay [list tt $delay ss [expr {1.05 * $delay}]] tracks $tracks]
}

# Evaluates the points in batches of size jobs, each batch in an order
# shuffled from the seed, and gives the results back in the order of the
# points.
proc batched {jobs seed model points sides} {
    set results [lrepeat [llength $points] ""]
    set random $seed
    for {set first 0} {$first < [llength $points]} {incr first $jobs} {
        set batch {}
        for {set index $first} {$index < min($first + $jobs, [llength $points])} {incr index} {
            set random [expr {($random * 1103515245 + 12345) % 2147483648}]
            lappend batch [list $random $index]
        }
        foreach pair [lsort -integer -index 0 $batch] {
            set index [lindex $pair 1]
            lset results $index [{*}$model [lindex $points $index]]
        }
        incr ::batches
    }
    return $results
}

proc run_jobs {jobs seed} {
    set ::lines {}
    set ::batches 0
    set search [axtune::size::search $::three_groups $::three_start [list batched $jobs $seed three_model] \
        -area 7 -disagreement {tt 0.0 ss 0.01} -map [group_map] -print keep_line]
    return [list $search $::lines $::batches]
}

test size-jobs-same "one job at a time and four shuffled jobs give the same search" -body {
    lassign [run_jobs 1 1] one one_lines one_batches
    lassign [run_jobs 4 7] four four_lines four_batches
    lassign [run_jobs 3 99] three three_lines three_batches
    list [expr {$one eq $four}] [expr {$one eq $three}] [expr {$one_lines eq $four_lines}] \
        [expr {$one_batches > $four_batches}] [expr {[dict get $one chosen] ne ""}]
} -result {1 1 1 1 1}

test size-jobs-row-move "the search tries the row move of the two nfet groups" -body {
    lassign [run_jobs 1 1] search
    set row [lindex [entries $search 1 {row down}] 0]
    list [sizes_of $row n] [sizes_of $row s]
} -result {{1.2 0.15 2} {0.6 0.15 1}}

# FAILURES

proc crashing_model {point} {
    error "ngspice crashed"
}

# The first round's W up leaks least, and the second round's W up gets the
# garbled result.
proc garbled_model {garble point} {
    set result [result 0.9 1.0]
    if {[dict get $point n w] == 1.16} {
        set result [result 0.8 1.0]
    }
    if {[dict get $point n w] == 1.32} {
        set result [{*}$garble $result]
    }
    return $result
}

proc ratio_abc {result} {
    dict set result leak ss abc
    return $result
}

proc no_tracks {result} {
    return [dict remove $result tracks]
}

proc tt_delay_only {result} {
    dict set result delay {tt 1.0}
    return $result
}

test size-crash "an evaluator that raises an error stops the search" -body {
    run $one_group [one_finger 1.0 0.15] crashing_model
} -returnCodes error -result {size: the evaluation of round 1 failed: ngspice crashed}

test size-garbled-ratio "a ratio 'abc' stops the search" -body {
    run $one_group [one_finger 1.0 0.15] {garbled_model ratio_abc}
} -returnCodes error -result {size: the leak ratio at ss is 'abc', in round 2 at n w_up}

test size-missing-field "a result without tracks stops the search" -body {
    run $one_group [one_finger 1.0 0.15] {garbled_model no_tracks}
} -returnCodes error -result {size: the result has no tracks, in round 2 at n w_up}

test size-missing-corner "a result without the ss delay ratio stops the search" -body {
    run $one_group [one_finger 1.0 0.15] {garbled_model tt_delay_only}
} -returnCodes error -result {size: the result has no delay ratio at ss, in round 2 at n w_up}

test size-short-results "an evaluator that gives fewer results than points stops the search" -body {
    axtune::size::search $one_group [one_finger 1.0 0.15] {apply {{points sides} {return [list [result 1.0 1.0]]}}} \
        -area 6 -disagreement $even -print keep_line
} -returnCodes error -result {size: the evaluation of round 1 gave 1 results for 7 points}

test size-refused-without-reason "a refusal without a reason stops the search" -body {
    run $one_group [one_finger 1.0 0.15] {apply {{point} {return {refused 1}}}}
} -returnCodes error -result {size: a refused point has no reason, in round 1 at start}

# NO FEASIBLE POINT

proc slow_model {point} {
    return [result 0.5 2.0]
}

# Every new point is a little faster than the last, and never fast enough.
proc creeping_model {point} {
    incr ::count
    return [result 0.5 [expr {2.0 - 0.0001 * $::count}]]
}

# Every new point leaks a little less than the last.
proc improving_model {point} {
    incr ::count
    return [result [expr {1.0 - 0.0001 * $::count}] 1.0]
}

test size-none-feasible-converged "a cell with no feasible point converges with nothing chosen" -body {
    set search [run $one_group [one_finger 1.0 0.15] slow_model]
    list [dict get $search converged] [dict get $search chosen] [expr {[dict get $search rounds] < 15}]
} -result {1 {} 1}

test size-none-feasible-capped "a cell with no feasible point stops at the cap with nothing chosen" -body {
    set ::count 0
    set search [run $one_group [one_finger 1.0 0.15] creeping_model]
    list [dict get $search converged] [dict get $search rounds] [dict get $search chosen]
} -result {0 30 {}}

# OBJECTIVE
# The objective is the larger leakage ratio rounded to three decimals, then
# the smaller ratio (R27).

# Every point leaks 1.5 at both corners but the start, which leaks 1.0, and
# the points that the table gives by W and L, as {tt ss}.
proc corner_model {table point} {
    set key "[dict get $point n w] [dict get $point n l]"
    set leak {1.0 1.0}
    if {[dict get $point n w] != 1.0 || [dict get $point n l] != 0.15} {
        set leak {1.5 1.5}
    }
    if {[dict exists $table $key]} {
        set leak [dict get $table $key]
    }
    return [dict create feasible 1 reason "" leak [list tt [lindex $leak 0] ss [lindex $leak 1]] \
        delay {tt 1.0 ss 1.0} tracks 5]
}

proc chosen_leak {search} {
    set leak [dict get $search chosen result leak]
    return [list [dict get $leak tt] [dict get $leak ss]]
}

test size-objective-rounded "the larger ratio is rounded to three decimals, then the smaller one counts" -body {
    list [axtune::size::objective {tt 0.60049 ss 0.3}] [axtune::size::objective {tt 0.2 ss 0.6006}]
} -result {{0.600 0.3} {0.601 0.2}}

test size-objective-tie-first "of two tied larger ratios the smaller second ratio wins, coming first" -body {
    chosen_leak [run $one_group [one_finger 1.0 0.15] {corner_model {{1.16 0.15} {0.20 0.6004} {0.84 0.15} {0.6001 0.30}}}]
} -result {0.20 0.6004}

test size-objective-tie-second "of two tied larger ratios the smaller second ratio wins, coming second" -body {
    chosen_leak [run $one_group [one_finger 1.0 0.15] {corner_model {{1.16 0.15} {0.6001 0.30} {0.84 0.15} {0.20 0.6004}}}]
} -result {0.20 0.6004}

# P1 (0.6000, 0.30), P2 (0.6005, 0.20) and P3 (0.6010, 0.10) of R27 on the
# first round's W up, W down and L of 0.25, in every order. 0.6005 rounds to
# 0.601, since its double is just over it, so P1 wins each time.
test size-objective-transitive "the three points of R27 in every order give the same best" -body {
    set points {{0.6000 0.30} {0.6005 0.20} {0.6010 0.10}}
    set best {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set table {}
        foreach key {{1.16 0.15} {0.84 0.15} {1.0 0.25}} index $order {
            dict set table $key [lindex $points $index]
        }
        lappend best [chosen_leak [run $one_group [one_finger 1.0 0.15] [list corner_model $table]]]
    }
    lsort -unique $best
} -result {{0.6000 0.30}}

# SIDE STATES
# A made-up cell with two side states, a and b. Each point is timed at the
# side state given, or at both when none is given, when the result gives the
# slower as its sides. The table gives the delay ratio at b by W and L, and
# the delay at a is 1.0. The leakage falls with W and L from the start.
proc sided_model {table point sides} {
    set key "[dict get $point n w] [dict get $point n l]"
    set at_b [expr {[dict exists $table $key] ? [dict get $table $key] : 0.9}]
    switch -- $sides {
        "" {
            set delay [expr {max(1.0, $at_b)}]
        }
        a {
            set delay 1.0
        }
        b {
            set delay $at_b
        }
        default {
            error "no side state $sides"
        }
    }
    set leak [expr {1.0 - ([dict get $point n w] - 1.0) - 0.2 * ([dict get $point n l] - 0.15)}]
    set result [dict create feasible 1 reason "" leak [list tt $leak ss $leak] delay [list tt $delay ss $delay] \
        tracks 5]
    if {$sides eq ""} {
        dict set result sides [expr {$at_b > 1.0 ? "b" : "a"}]
    }
    return $result
}

proc sided {model points sides} {
    lappend ::sides_seen $sides
    set results {}
    foreach point $points {
        lappend results [{*}$model $point $sides]
    }
    return $results
}

proc run_sided {model args} {
    set ::lines {}
    set ::sides_seen {}
    return [axtune::size::search $::one_group [one_finger 1.0 0.15] [list sided $model] \
        -area 6 -disagreement {tt 0.0 ss 0.0} -print keep_line {*}$args]
}

# W up with L up leaks least of the first round, and W up to 1.16 next,
# but both are slow at b, which the round times at a. W down leaks more, so
# L of 0.25 is next, and it is fast at both.
test size-side-state-next-best "a best point that fails at a side state it was not timed at gives way to the next-best" -body {
    set search [run_sided {sided_model {{1.16 0.15} 1.3 {1.16 0.16} 1.2}}]
    set first [entries $search 1]
    set retimed [lmap entry $first {
        if {![string match "* at every side state" [dict get $entry move]]} {
            continue
        }
        list [dict get $entry move] [dict get $entry result feasible] [dict get $entry result reason]
    }]
    list [lindex $::sides_seen 0] [lindex $::sides_seen 1] $retimed [lindex $::lines 0]
} -match glob -result {{} a {{{n l_up_w_up at every side state} 0 {delay ratio 1.2000 at tt over 1.1000 and delay ratio 1.2000 at ss over 1.1000}} {{n w_up at every side state} 0 {delay ratio 1.3000 at tt over 1.1000 and delay ratio 1.3000 at ss over 1.1000}} {{n l_0.25 at every side state} 1 {}}} {size round 1, phase 2, *, accepted n l_0.25}}

test size-side-state-chosen "the chosen row is the one timed at every side state" -body {
    set search [run_sided {sided_model {{1.16 0.15} 1.3 {1.16 0.16} 1.2}}]
    string match "* at every side state" [dict get $search chosen move]
} -result 1

test size-side-state-record "the record marks one chosen row although the point was evaluated twice" -body {
    set search [run_sided {sided_model {{1.16 0.15} 1.3 {1.16 0.16} 1.2}}]
    close [file tempfile path axtune_size_record]
    axtune::size::write_record $path $search
    set lines [lrange [split [string trimright [read_text $path] \n] \n] 2 end]
    file delete $path
    set chosen {}
    foreach line $lines {
        set fields [split $line ,]
        if {[lindex $fields end]} {
            lappend chosen [lindex $fields 1]
        }
    }
    list [llength $chosen] [string match "* at every side state" [lindex $chosen 0]]
} -result {1 1}

# A made-up cell that starts over both bounds: 7 tracks where W is over
# 1.2 um and 9 in two fingers, and a delay ratio that grows with W, 2 % more at
# every side state than at the one timed. W down in the first round is
# still over both bounds at every side state, but less so (R24).
proc over_model {point sides} {
    set w [dict get $point n w]
    set delay [expr {1.3 * $w / 1.4 * ($sides eq "" ? 1.02 : 1.0)}]
    set tracks [expr {[dict get $point n fingers] > 1 ? 9 : $w > 1.2 ? 7 : 6}]
    set result [dict create feasible 1 reason "" leak [list tt $w ss $w] delay [list tt $delay ss $delay] \
        tracks $tracks]
    if {$sides eq ""} {
        dict set result sides slow
    }
    return $result
}

test size-phase-1-side-states "a start over both bounds reaches a feasible point through phase 1 (R24)" -body {
    set ::lines {}
    set ::sides_seen {}
    set search [axtune::size::search $one_group [one_finger 1.4 0.15] {sided over_model} \
        -area 6 -disagreement {tt 0.0 ss 0.0} -print keep_line]
    set first [lindex $::lines 0]
    set accepted [lindex [entries $search 1 {n w_down at every side state}] 0]
    list [string match "size round 1, phase 1, *, accepted n w_down" $first] \
        [dict get $accepted result feasible] [dict get $accepted result tracks] \
        [expr {[dict get $search chosen] ne ""}] [dict get $search chosen result feasible]
} -result {1 0 7 1 1}

# CAP

test size-cap "a search that always improves stops after 30 rounds and says that it is capped" -body {
    set ::count 0
    set search [run $one_group [one_finger 1.0 0.15] improving_model]
    list [dict get $search converged] [dict get $search rounds] [llength $::lines] \
        [expr {[dict get $search chosen] ne ""}] [dict get [lindex [dict get $search points] end] round] \
        [lindex $::lines end]
} -match glob -result {0 30 31 1 30 {size capped after 30 rounds, * evaluations}}

test size-cap-record "the record of a capped search says so in its first line" -body {
    set ::count 0
    set search [run $one_group [one_finger 1.0 0.15] improving_model]
    close [file tempfile path axtune_size_record]
    axtune::size::write_record $path $search
    set first [lindex [split [read_text $path] \n] 0]
    file delete $path
    set first
} -result {# capped after 30 rounds}

# MOVES

set unit_steps {n {w_step 160 l_stride 2}}

test size-moves-first-round "the first round adds two fingers and L of 0.17 and 0.25" -body {
    move_names [axtune::size::moves $one_group [one_finger 0.5 0.15] $unit_steps {} 1]
} -result {{n w_up} {n l_up} {n l_up_w_up} {n two_fingers} {n l_0.17} {n l_0.25}}

test size-moves-later-round "later rounds leave out the first round's moves" -body {
    move_names [axtune::size::moves $one_group [one_finger 1.0 0.25] $unit_steps {} 0]
} -result {{n w_up} {n w_down} {n l_up} {n l_down} {n l_up_w_up} {n finger_more}}

test size-moves-points "each move changes its own sizes by the group's steps" -body {
    set moves [axtune::size::moves $one_group [one_finger 1.0 0.25] {n {w_step 40 l_stride 1}} {} 0]
    lmap move $moves {sizes_of [dict create point [lindex $move 2]] n}
} -result {{1.04 0.25 1} {0.96 0.25 1} {1.0 0.36 1} {1.0 0.2 1} {1.04 0.36 1} {1.0 0.25 2}}

# At 1.5 um in two fingers, W up passes the maximum of 1.5 um and one finger
# less is one finger of 1.5 um, wider than the nfet row's 1.46 um.
test size-moves-maximum "no move goes over the group's maximum W, a finger's row or the top of the ladder" -body {
    move_names [axtune::size::moves $one_group {n {w 1.5 l 0.6 fingers 2}} $unit_steps {} 0]
} -result {{n w_down} {n l_down} {n finger_more}}

test size-moves-row "a row move gives every group of the row the widest finger" -body {
    set groups {a {type nfet row down maximum 2.0} b {type nfet row down maximum 2.0} c {type pfet row up maximum 2.0}}
    set point {a {w 0.5 l 0.15 fingers 1} b {w 0.84 l 0.15 fingers 2} c {w 0.6 l 0.15 fingers 1}}
    set steps {a {w_step 160 l_stride 2} b {w_step 160 l_stride 2} c {w_step 160 l_stride 2}}
    set rows {}
    foreach move [axtune::size::moves $groups $point $steps {} 0] {
        if {[lindex $move 0] eq "row"} {
            lappend rows [lindex $move 1] [lindex $move 2]
        }
    }
    set rows
} -result {down {a {w 0.5 l 0.15 fingers 1} b {w 1.0 l 0.15 fingers 2} c {w 0.6 l 0.15 fingers 1}}}

test size-problem-finger-grid "three fingers of 1.3 um are off the finger grid" -body {
    axtune::size::problem $one_group {n {w 1.3 l 0.15 fingers 3}}
} -result {n W 1.3 in 3 fingers is off the 0.005 um finger grid}

test size-problem-narrow-finger "two fingers of 0.4 um are under the narrowest finger" -body {
    axtune::size::problem $one_group {n {w 0.8 l 0.15 fingers 2}}
} -result {n finger W 0.4 is under 0.42}

test size-moves-two-fingers "a W step that takes a finger under 0.42 um is left out" -body {
    move_names [axtune::size::moves $one_group {n {w 0.84 l 0.15 fingers 2}} {n {w_step 10 l_stride 1}} {} 0]
} -result {{n w_up} {n l_up} {n l_up_w_up} {n finger_less}}

# FINGER MOVES

test size-moves-fingers "one finger more and one finger less keep the total W" -body {
    set moves [axtune::size::moves $one_group {n {w 1.44 l 0.25 fingers 2}} $unit_steps {} 0]
    lmap move [lrange $moves end-1 end] {list [lindex $move 1] [sizes_of [dict create point [lindex $move 2]] n]}
} -result {{finger_more {1.44 0.25 3}} {finger_less {1.44 0.25 1}}}

# Of the Ws on the grid of 30 nm for three fingers, 1290 lies nearer 1300
# than 1320, and 1020 nearer 1010 than 990. For four fingers 1020 and 1040
# lie as near 1030, and the lower is taken.
test size-split-width "a W that does not split evenly takes the nearest that does, the lower of two" -body {
    list [axtune::size::split_width 1300 3] [axtune::size::split_width 1010 3] \
        [axtune::size::split_width 1030 4] [axtune::size::split_width 840 2]
} -result {1290 1020 1020 840}

# The template gives the rows: a pfet finger may reach from the pull-up
# diffusion's top to the n-well edge less its enclosure, 1.625 um, and an nfet
# finger from the pull-down diffusion's bottom to the well spacing, 1.465 um,
# each taken down to the 0.01 um W grid.
test size-finger-row-limits "the widest fingers are those of the slice template's rows" -body {
    source [file join $here .. axtune template.tcl]
    set pfet [expr {[axtune::template::u pdiff_top] - [axtune::template::u well_enclose_pdiff] - [axtune::template::u well_edge]}]
    set nfet [expr {[axtune::template::u well_edge] - [axtune::template::u well_space_ndiff] - [axtune::template::u ndiff_bottom]}]
    list [expr {$pfet * 5 / 10 * 10}] [expr {$nfet * 5 / 10 * 10}] $axtune::size::maximum_finger
} -result {1620 1460 {pfet 1620 nfet 1460}}

set pfet_group {p {type pfet row up maximum 4.0}}

test size-finger-pfet-widest "a pfet finger of 1.62 um is in the row and one of 1.63 um is not" -body {
    list [axtune::size::problem $pfet_group {p {w 1.62 l 0.15 fingers 1}}] \
        [axtune::size::problem $pfet_group {p {w 1.63 l 0.15 fingers 1}}] \
        [axtune::size::problem $pfet_group {p {w 3.24 l 0.15 fingers 2}}] \
        [axtune::size::problem $pfet_group {p {w 3.26 l 0.15 fingers 2}}]
} -result {{} {p finger W 1.63 is over the row's 1.62} {} {p finger W 1.63 is over the row's 1.62}}

test size-finger-nfet-widest "an nfet finger of 1.46 um is in the row and one of 1.47 um is not" -body {
    set group {n {type nfet row down maximum 4.0}}
    list [axtune::size::problem $group {n {w 1.46 l 0.15 fingers 1}}] \
        [axtune::size::problem $group {n {w 1.47 l 0.15 fingers 1}}]
} -result {{} {n finger W 1.47 is over the row's 1.46}}

# The made-up evaluator's leakage falls with W, so the search would widen
# the finger if it could.
proc widening_model {point} {
    set w [dict get $point p w]
    return [result [expr {1.0 / $w}] 0.5]
}

test size-finger-widest-search "the search evaluates a pfet finger of 1.62 um and never one of 1.63 um" -body {
    set search [run $pfet_group {p {w 1.46 l 0.15 fingers 1}} widening_model]
    set fingers {}
    foreach entry [dict get $search points] {
        set sizes [dict get $entry point p]
        lappend fingers [expr {round(1000 * [dict get $sizes w] / [dict get $sizes fingers])}]
    }
    list [expr {1620 in $fingers}] [expr {[tcl::mathfunc::max {*}$fingers] <= 1620}]
} -result {1 1}

test size-finger-widest-start "a start of one pfet finger of 1.62 um is sized and one of 1.63 um is refused" -body {
    set accepted [dict get [run $pfet_group {p {w 1.62 l 0.15 fingers 1}} widening_model] rounds]
    list [expr {$accepted > 0}] [catch {run $pfet_group {p {w 1.63 l 0.15 fingers 1}} widening_model} message] $message
} -result {1 1 {size: the start point cannot be sized, p finger W 1.63 is over the row's 1.62}}

test size-finger-narrowest-start "a start of one finger of 0.42 um is sized and one of 0.41 um is refused" -body {
    set accepted [dict get [run $pfet_group {p {w 0.42 l 0.15 fingers 1}} widening_model] rounds]
    list [expr {$accepted > 0}] [catch {run $pfet_group {p {w 0.41 l 0.15 fingers 1}} widening_model} message] $message
} -result {1 1 {size: the start point cannot be sized, p finger W 0.41 is under 0.42}}

test size-finger-narrowest-moves "a finger move to fingers of 0.42 um is tried and one to 0.41 um is not" -body {
    list [move_names [axtune::size::moves $pfet_group {p {w 1.26 l 0.15 fingers 2}} {p {w_step 10 l_stride 1}} {} 0]] \
        [move_names [axtune::size::moves $pfet_group {p {w 1.23 l 0.15 fingers 2}} {p {w_step 10 l_stride 1}} {} 0]]
} -result {{{p w_up} {p w_down} {p l_up} {p l_up_w_up} {p finger_more} {p finger_less}} {{p w_up} {p w_down} {p l_up} {p l_up_w_up} {p finger_less}}}

test size-steps-halve "the W step halves after each round that a W move does not improve" -body {
    set search [run $one_group [one_finger 1.0 0.15] slow_model]
    set steps {}
    foreach round {1 2 3 4 5} {
        set up [lindex [entries $search $round {n w_up}] 0]
        lappend steps [format %.2f [expr {[lindex [sizes_of $up n] 0] - 1.0}]]
    }
    list $steps [dict get $search rounds]
} -result {{0.16 0.08 0.04 0.02 0.01} 5}

test size-no-repeat "no point is evaluated twice" -body {
    lassign [run_jobs 1 1] search
    set keys {}
    foreach entry [dict get $search points] {
        lappend keys [axtune::size::key [dict get $entry point]]
    }
    expr {[llength $keys] == [llength [lsort -unique $keys]]}
} -result 1

# START AND OPTIONS

test size-start-off-grid "a start off the W grid is refused" -body {
    run $one_group [one_finger 0.725 0.15] slow_model
} -returnCodes error -result {size: the start point cannot be sized, n W 0.725 is off the 0.01 um grid}

test size-start-over-maximum "a start over the group's maximum is refused" -body {
    run $one_group [one_finger 1.6 0.15] slow_model
} -returnCodes error -result {size: the start point cannot be sized, n W 1.6 is over its maximum 1.5}

test size-start-off-ladder "a start with L off the ladder is refused" -body {
    run $one_group [one_finger 1.0 0.19] slow_model
} -returnCodes error -result {size: the start point cannot be sized, n L 0.19 is off the ladder}

test size-start-no-fingers "a start that gives w and l but no fingers is refused" -body {
    axtune::size::check_start $one_group {n {w 1.0 l 0.15}}
} -returnCodes error -result {size: the start point gives n as 'w 1.0 l 0.15', not w, l and fingers}

test size-no-area "a search without an area bound is refused" -body {
    axtune::size::search $one_group [one_finger 1.0 0.15] {each slow_model} -disagreement $even
} -returnCodes error -result {size: the area bound '' is not a number of tracks}

test size-channel "the progress lines go to the channel given" -body {
    close [file tempfile path axtune_size_progress]
    set channel [open $path w]
    axtune::size::search $one_group [one_finger 1.0 0.15] {each slow_model} -area 6 -disagreement $even \
        -channel $channel
    close $channel
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    lindex [split $text \n] 0
} -result {size round 1, phase 1, leak tt 0.5000 ss 0.5000, delay tt 2.0000 ss 2.0000, 8 evaluations, no move accepted}

test size-progress-cpu "the progress line ends with the CPU time that -cpu gives" -body {
    run $one_group [one_finger 1.0 0.15] slow_model -cpu {expr 90.0}
    lindex $::lines 0
} -result {size round 1, phase 1, leak tt 0.5000 ss 0.5000, delay tt 2.0000 ss 2.0000, 8 evaluations, no move accepted, 1.50 CPU-minutes}

test size-progress-cpu-minutes "6000 CPU seconds print as 100.00 CPU-minutes" -body {
    run $one_group [one_finger 1.0 0.15] slow_model -cpu {expr 6000.0}
    lindex [split [lindex $::lines 0] ,] end
} -result { 100.00 CPU-minutes}

test size-progress-cpu-garbled "a CPU time that is not a number stops the search" -body {
    run $one_group [one_finger 1.0 0.15] slow_model -cpu {list soon}
} -returnCodes error -result {size: the CPU time 'soon' is not a number of seconds}

# DEVICE MAP

test size-map-read "the reader gives type, L, finger W and corner currents" -body {
    axtune::size::read_map [file join $cases map_good.csv]
} -result {nfet {0.15 {0.42 {tt 1.2e-12 ss 2.5e-12} 0.43 {tt 1.1e-12 ss 2.4e-12}}} pfet {0.15 {0.42 {tt 3.0e-12 ss 6.0e-12}}}}

test size-map-missing "a missing map is refused" -body {
    axtune::size::read_map [file join $cases map_none.csv]
} -returnCodes error -match glob -result {size: no device map *map_none.csv}

test size-map-header "a map with a bad header is refused" -body {
    axtune::size::read_map [file join $cases map_bad_header.csv]
} -returnCodes error -match glob -result {size: *map_bad_header.csv has the header 'type,corner,l,w,leakage'}

test size-map-current "a map with a garbled current is refused" -body {
    axtune::size::read_map [file join $cases map_garbled_current.csv]
} -returnCodes error -match glob -result {size: *map_garbled_current.csv line 3 has the current 'abc'}

test size-map-short-row "a map with a short row is refused" -body {
    axtune::size::read_map [file join $cases map_short_row.csv]
} -returnCodes error -match glob -result {size: *map_short_row.csv line 3 has 4 fields: 'nfet,ss,0.15,2.5e-12'}

test size-map-corner "a map without a corner's current at one W is refused" -body {
    axtune::size::read_map [file join $cases map_missing_corner.csv]
} -returnCodes error -match glob -result {size: *map_missing_corner.csv has no ss current of nfet at L 0.15 W 0.43}

test size-map-twice "a map that gives one current twice is refused" -body {
    axtune::size::read_map [file join $cases map_twice.csv]
} -returnCodes error -match glob -result {size: *map_twice.csv line 3 gives nfet L 0.15 W 0.42 at tt twice}

test size-map-type "a map with a type other than nfet or pfet is refused" -body {
    axtune::size::read_map [file join $cases map_bad_type.csv]
} -returnCodes error -match glob -result {size: *map_bad_type.csv line 2 has the type 'nmos'}

test size-map-empty "a map with no rows is refused" -body {
    axtune::size::read_map [file join $cases map_empty.csv]
} -returnCodes error -match glob -result {size: *map_empty.csv has no rows}

test size-map-search "the map that the reader gives drives the bin moves" -body {
    set map [axtune::size::read_map [file join $cases map_good.csv]]
    set groups {n {type nfet row down maximum 1.0}}
    move_names [axtune::size::moves $groups {n {w 0.42 l 0.15 fingers 1}} {n {w_step 160 l_stride 2}} \
        [axtune::size::normalise_map $map] 0]
} -result {{n w_up} {n l_up} {n l_up_w_up} {n bin_above}}

# SIZING RECORD

test size-record-rows "the record has a row per point with the refused point's reason and one chosen row" -body {
    set search [run $one_group [one_finger 1.0 0.15] refusing_model]
    close [file tempfile path axtune_size_record]
    axtune::size::write_record $path $search
    set lines [split [string trimright [read_text $path] \n] \n]
    file delete $path
    set chosen 0
    foreach line [lrange $lines 2 end] {
        incr chosen [lindex [split $line ,] end]
    }
    list [lindex $lines 0] [lindex $lines 1] [lrange $lines 2 4] \
        [expr {[llength $lines] - 2 == [llength [dict get $search points]]}] $chosen
} -match glob -result {{# converged after * rounds} round,move,n_w,n_l,n_fingers,tracks,leak_tt,leak_ss,delay_tt,delay_ss,verdict,chosen {1,start,1.0,0.15,1,5,1,1,0.75,0.75,feasible,0 {1,n w_up,1.16,0.15,1,5,1.16,1.16,0.646552,0.646552,feasible,0} {1,n w_down,0.84,0.15,1,,,,,,no room for the spill track,0}} 1 1}

test size-record-comma "a reason with a comma is refused" -body {
    set search [run $one_group [one_finger 1.0 0.15] {apply {{point} {return {refused 1 reason {no room, no route}}}}}]
    close [file tempfile path axtune_size_record]
    set status [catch {axtune::size::write_record $path $search} message]
    file delete $path
    list $status $message
} -result {1 {size: verdict 'no room, no route' holds a comma}}

# WRITE-BACK

test size-write-back-time "a written-back schematic is newer than a build made after its evaluation" -body {
    close [file tempfile folder axtune_size_write_back]
    file delete $folder
    file mkdir $folder
    set source [file join $folder chosen.sch]
    set target [file join $folder cell.sch]
    set channel [open $source w]
    puts $channel "v {xschem version=3.4.7 file_version=1.2}"
    close $channel
    file mtime $source 1000000000
    set start [clock seconds]
    axtune::size::write_back $source $target
    set result [list [expr {[file mtime $target] >= $start}] [string equal [read_text $source] [read_text $target]]]
    file delete -force $folder
    set result
} -result {1 1}

cleanupTests
