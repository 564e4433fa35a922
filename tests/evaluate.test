package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
foreach step {template netlist function characterise measure size evaluate} {
    source [file join $root axtune $step.tcl]
}
set cases [file join $here cases evaluate]
set plan [axtune::netlist::read_plan [file join $root cells axtune_einvn_1 cell.tcl]]
set function [axtune::function::parse [dict get $plan function]]
set arcs [axtune::characterise::arcs $function [axtune::characterise::plan_inputs $plan]]

# SIDE STATES

test evaluate-timed-every "with no side states every table times all of its own" -body {
    set timed [axtune::evaluate::Timed $arcs ""]
    set counts {}
    set index 0
    foreach arc $arcs {
        dict for {table edge} [dict get $arc edges] {
            lappend counts [expr {[llength [dict get $timed arc$index $table]] == [llength [dict get $edge sides]]}]
        }
        incr index
    }
    lsort -unique $counts
} -result 1

# The slowest side states that a full timing gives, fed back.
proc slowest_sides {} {
    set sides [dict create]
    set index 0
    foreach arc $::arcs {
        dict for {table edge} [dict get $arc edges] {
            dict set sides arc$index $table [lindex [dict get $edge sides] end]
        }
        incr index
    }
    return $sides
}

test evaluate-timed-given "the side states given time one side each" -body {
    set timed [axtune::evaluate::Timed $arcs [slowest_sides]]
    set counts {}
    dict for {job tables} $timed {
        dict for {table sides} $tables {
            lappend counts [llength $sides]
        }
    }
    lsort -unique $counts
} -result 1

test evaluate-timed-missing-arc "side states without one arc fail" -body {
    axtune::evaluate::Timed $arcs [dict remove [slowest_sides] arc0]
} -returnCodes error -match glob -result {evaluate: the side states '*' are not one entry for each of 3 arcs}

test evaluate-timed-foreign-side "a side state that the arc does not have fails" -body {
    set sides [slowest_sides]
    dict set sides arc0 rise {TE_B 1}
    axtune::evaluate::Timed $arcs $sides
} -returnCodes error -result {evaluate: the side states give no side state of arc 0 rise that the arc has}

test evaluate-timed-garbled "garbled side states fail" -body {
    axtune::evaluate::Timed $arcs "arc0 \{"
} -returnCodes error -match glob -result {evaluate: the side states * are not one entry for each of 3 arcs}

# BENCH

test evaluate-extras-combinational "a driven output has only its load" -body {
    axtune::evaluate::Extras 0 X 1e-14
} -result {{c_load X 0 1e-14}}

test evaluate-extras-three-state "a three-state output has one load, the hold switch and the pull resistor" -body {
    set extra [axtune::evaluate::Extras 1 Z 1e-14]
    list [llength [lsearch -all -glob $extra "c_load *"]] [llength [lsearch -all -glob $extra "s_hold *"]] \
        [llength [lsearch -all -glob $extra "r_pull *"]] [llength [lsearch -all -glob $extra "v_pull *"]]
} -result {1 1 1 1}

# ONE NGSPICE PROCESS
# tests/cases/evaluate/ngspice stands in for ngspice. It answers each print
# with a garbled value, or with none, as AXTUNE_FAKE_NGSPICE says, so the
# corner's single process gives a result that cannot be read.

proc with_fake {mode script} {
    global env cases
    set path $env(PATH)
    set env(PATH) $cases:$path
    set env(AXTUNE_FAKE_NGSPICE) $mode
    set status [catch {uplevel 1 $script} message]
    set env(PATH) $path
    unset env(AXTUNE_FAKE_NGSPICE)
    return -code $status $message
}

set scratch [file join $root build tests evaluate]
file delete -force $scratch

proc fake_corner {points sides} {
    global plan cases scratch
    set results {}
    foreach point $points {
        axtune::evaluate::corner axtune_einvn_1 $plan [file join $cases einvn.spice] tt_025C_1v80 \
            [file join $scratch [incr ::fake_runs]] $sides
        lappend results {}
    }
    return $results
}

test evaluate-fake-garbled "a garbled current from the single process fails" -body {
    with_fake garbled {
        fake_corner {{}} ""
    }
} -returnCodes error -result {characterise: i(v_pwr) is '1.5e-1x', not a number}

test evaluate-fake-missing "a missing current from the single process fails" -body {
    with_fake missing {
        fake_corner {{}} ""
    }
} -returnCodes error -match glob -result {characterise: no value of i(v_pwr) in the ngspice output*}

set one_group {n {type nfet row down maximum 1.5}}

foreach mode {garbled missing} {
    test evaluate-fake-search-$mode "a $mode result from the single process stops the sizing loop" -body {
        with_fake $mode {
            axtune::size::search $one_group {n {w 1.0 l 0.15 fingers 1}} fake_corner -area 6 \
                -disagreement {tt 0.0 ss 0.0} -print list
        }
    } -returnCodes error -match glob -result {size: the evaluation of round 1 failed: characterise: *i(v_pwr)*}
}

# THE SEARCH'S EVALUATOR
# The job runner is replaced by one that reads each request and answers a
# point whose W is 0.5 um with a refusal, so that the requests that the
# evaluator writes can be read back.

rename axtune::characterise::run_jobs real_run_jobs
proc axtune::characterise::run_jobs {root queue limit} {
    set results [dict create]
    foreach job $queue {
        lassign $job key label folder command
        set channel [open [lindex $command end-1]]
        set request [read $channel]
        close $channel
        lappend ::requests $request
        set result [dict create refused 0 feasible 1 reason "" tracks 5]
        if {[dict get $request point n w] == 0.5} {
            set result {refused 1 feasible 0 reason "width 6 tracks over the bound of 5"}
        }
        dict set results $key [dict create result $result cpu 1.0]
    }
    return $results
}

proc evaluate_requests {batches} {
    global scratch
    set ::requests {}
    set axtune::evaluate::evaluations 0
    set axtune::evaluate::cpu_seconds 0.0
    set axtune::evaluate::folders [dict create]
    file mkdir $scratch
    foreach {points sides} $batches {
        axtune::evaluate::points $::root axtune_einvn_1 $scratch 2 $points $sides
    }
    return [lmap request $::requests {
        list [dict get $request point n w] [dict get $request sides] [file tail [dict get $request from]]
    }]
}

test evaluate-points-again "a point timed again at every side state is measured on its first layout" -body {
    evaluate_requests {{{n {w 1.0 l 0.15 fingers 1}} {n {w 0.8 l 0.15 fingers 1}}} slow
        {{n {w 0.8 l 0.15 fingers 1}}} {}}
} -result {{1.0 slow {}} {0.8 slow {}} {0.8 {} 2}}

test evaluate-points-refused "a point that was refused is drawn again" -body {
    evaluate_requests {{{n {w 0.5 l 0.15 fingers 1}}} slow {{n {w 0.5 l 0.15 fingers 1}}} {}}
} -result {{0.5 slow {}} {0.5 {} {}}}

test evaluate-points-cpu "the evaluator adds up the CPU time of its jobs" -body {
    evaluate_requests {{{n {w 1.0 l 0.15 fingers 1}} {n {w 0.8 l 0.15 fingers 1}}} slow}
    set axtune::evaluate::cpu_seconds
} -result 2.0

rename axtune::characterise::run_jobs {}
rename real_run_jobs axtune::characterise::run_jobs

# EXTRACTION
# Draw runs with its tools, the generator and the plan writer replaced, so
# that the command lines it gives the tools can be read. The plan has no
# groups, so the point has no sizes to write or check. The sizing loop runs
# AXTUNE_JOBS evaluations side by side, so each extraction takes one core.

test evaluate-extract-one-core "one evaluation extracts its layout on one core" -setup {
    set ::commands {}
    proc axtune::evaluate::exec {args} {
        lappend ::commands $args
        if {[lindex $args 0] eq "xschem"} {
            close [open [file join [lindex $args [lsearch -exact $args -o]+1] axtune_einvn_1.spice] w]
        }
    }
    proc ::plan_cell {cell path} {
        return {{} {ports {}} {} {}}
    }
    namespace eval axtune::arrange {
        proc width_check {arrangement plan} {
            return {tracks 5 over 0}
        }
    }
    namespace eval axtune::draw {
        proc write_plan {path layout name ports plan} {}
    }
    close [file tempfile folder axtune_extract]
    file delete $folder
} -body {
    axtune::evaluate::Draw $root axtune_einvn_1 [dict replace $plan groups {}] {} $folder {}
    set extract [lsearch -inline -index 0 $::commands signoff]
    list [lrange $extract 0 1] [lindex $extract [lsearch -exact $extract -j]+1]
} -cleanup {
    rename axtune::evaluate::exec {}
    rename ::plan_cell {}
    namespace delete axtune::arrange axtune::draw
    file delete -force $folder
} -result {{signoff extract} 1}

# SIZING GROUPS
# run_cell is given a tree of its own that holds only the einvn_1 cell, and
# its search and device map are replaced, so that the groups it hands the
# search can be read.

test evaluate-run-cell-rows "each sizing group takes the diffusion row of its device type" -setup {
    close [file tempfile tree axtune_run_cell]
    file delete $tree
    file mkdir [file join $tree cells axtune_einvn_1]
    foreach name {cell.tcl axtune_einvn_1.sch} {
        file copy [file join $root cells axtune_einvn_1 $name] [file join $tree cells axtune_einvn_1]
    }
    rename axtune::size::search axtune::size::saved_search
    rename axtune::size::read_map axtune::size::saved_read_map
    proc axtune::size::search {groups start evaluator args} {
        return $groups
    }
    proc axtune::size::read_map {path} {
        return {}
    }
} -body {
    dict map {group description} [axtune::size::run_cell $tree axtune_einvn_1 1] {
        list [dict get $description type] [dict get $description row]
    }
} -cleanup {
    rename axtune::size::search {}
    rename axtune::size::read_map {}
    rename axtune::size::saved_search axtune::size::search
    rename axtune::size::saved_read_map axtune::size::read_map
    file delete -force $tree
} -result {output_pull_up {pfet up} output_pull_down {nfet down} enable_pull_up {pfet up} enable_pull_down {nfet down}}

# REQUESTS
# size-eval reads the point, the side states and the folder of an earlier
# evaluation from its request, and a request without one of them fails
# before anything is drawn.
foreach {case message} {garbled {gives no point} no_sides {gives no sides}} {
    test evaluate-request-$case "a request file that is $case fails" -body {
        set status [catch {exec tclsh [file join $root axtune axtune.tcl] size-eval axtune_einvn_1 \
            [file join $cases $case.request] [file join $scratch request] 2>@1} output]
        list $status [string match "*$message*" $output]
    } -result {1 1}
}

file delete -force $scratch

cleanupTests
