package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist function characterise views measure size} {
    source [file join $here .. axtune $step.tcl]
}
set cases [file join $here cases measure]
set root [file normalize [file join $here ..]]

proc plan_of {cell} {
    global root
    return [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
}

proc function_of {cell} {
    return [axtune::function::parse [dict get [plan_of $cell] function]]
}

proc inputs_of {cell} {
    return [axtune::characterise::plan_inputs [plan_of $cell]]
}

# One arc job's result as run_job writes it, with the arc without its edges
# and the side states of each table, each as {side delay energy}.
proc arc_result {pin kind sense when tables} {
    return [dict create arc [dict create pin $pin kind $kind sense $sense when $when] tables $tables]
}

# The job results of one mux2_1 variant, read from result files as
# run_jobs reads them.
proc mux2_results {} {
    global cases
    set results [dict create]
    foreach job {leakage arc0 arc1 arc2 arc3} {
        set file [axtune::characterise::read_result [file join $cases measure_mux2_1 $job.tcl]]
        dict set results [dict get $file job] [dict get $file result]
    }
    return $results
}

# An and2 (X = A & B) has one arc per input, each timed at one side state.
set and2 [axtune::function::parse {X = A & B}]

proc and2_results {leakage a_fall b_fall} {
    return [dict create leakage $leakage \
        arc0 [arc_result A combinational positive_unate B \
            [list rise {{{B 1} 1.0e-10 6.0e-15}} fall [list [list {B 1} $a_fall 9.0e-15]]]] \
        arc1 [arc_result B combinational positive_unate A \
            [list rise {{{A 1} 1.1e-10 4.0e-14}} fall [list [list {A 1} $b_fall 4.0e-14]]]]]
}

set and2_leakage {{A 0 B 0} 1e-12 {A 0 B 1} 1e-12 {A 1 B 0} 1e-12 {A 1 B 1} 1e-12}

# A figure dict with the floating figures at six digits and without the
# arcs, which a test of their own covers, for comparison.
proc rounded {figures} {
    set figures [dict remove $figures arcs]
    foreach name {leakage delay disable energy} {
        if {[dict get $figures $name] ne ""} {
            dict set figures $name [format %.6g [dict get $figures $name]]
        }
    }
    return $figures
}

# NEIGHBOUR

test measure-neighbour "axtune_mux2_1 is held against the kit's mux2_1" -body {
    axtune::measure::neighbour axtune_mux2_1
} -result sky130_fd_sc_hd__mux2_1

test measure-neighbour-foreign "a name without the axtune_ prefix fails" -body {
    axtune::measure::neighbour nokit_mux2_1
} -returnCodes error -result {measure: nokit_mux2_1 is not an axtune cell}

# KIT WIDTHS

test measure-kit-width-mux2 "the kit's mux2_1 is 4.14 um wide" -body {
    expr {[axtune::measure::kit_width sky130_fd_sc_hd__mux2_1] == 4.14}
} -result 1

test measure-kit-width-mux4 "the kit's mux4_1 is 9.66 um wide" -body {
    expr {[axtune::measure::kit_width sky130_fd_sc_hd__mux4_1] == 9.66}
} -result 1

test measure-kit-width-unknown "a cell that the kit's LEF does not hold fails" -body {
    axtune::measure::kit_width nokit_mux2_1
} -returnCodes error -result {measure: the kit's LEF has no size of nokit_mux2_1}

test measure-kit-width-prefix "a name that only starts a kit macro's name fails" -body {
    axtune::measure::kit_width sky130_fd_sc_hd__mux2
} -returnCodes error -result {measure: the kit's LEF has no size of sky130_fd_sc_hd__mux2}

# JOBS

test measure-jobs-mux2 "a mux2_1 has its leakage and one job per arc" -body {
    axtune::measure::jobs [function_of axtune_mux2_1] [inputs_of axtune_mux2_1]
} -result {leakage arc0 arc1 arc2 arc3}

test measure-jobs-einvn "an einvn_1 times its disable arc too" -body {
    axtune::measure::jobs [function_of axtune_einvn_1] [inputs_of axtune_einvn_1]
} -result {leakage arc0 arc1 arc2}

# SLOWEST SIDE STATE

test measure-slowest-point-second "the slower side state wins when it comes second" -body {
    axtune::measure::slowest_point {{{S 0} 1.0e-10 1e-15} {{S 1} 1.5e-10 2e-15}}
} -result {{S 1} 1.5e-10 2e-15}

test measure-slowest-point-first "the slower side state wins when it comes first" -body {
    axtune::measure::slowest_point {{{S 0} 1.5e-10 1e-15} {{S 1} 1.0e-10 2e-15}}
} -result {{S 0} 1.5e-10 1e-15}

test measure-slowest-point-tie "of two equal side states the first wins" -body {
    axtune::measure::slowest_point {{{S 0} 1.5e-10 1e-15} {{S 1} 1.5e-10 2e-15}}
} -result {{S 0} 1.5e-10 1e-15}

test measure-slowest-point-none "a table without points fails" -body {
    axtune::measure::slowest_point {}
} -returnCodes error -result {measure: a table with no points}

test measure-slowest-point-garbled "a delay that is not a number fails" -body {
    axtune::measure::slowest_point {{{S 0} 1.5e-10 1e-15} {{S 1} nan 2e-15}}
} -returnCodes error -result {measure: delay 'nan' at {S 1} is not a number}

# FIGURES

test measure-figures-mux2 "a mux2_1's figures from job results in run_job's shape" -body {
    rounded [axtune::measure::figures [function_of axtune_mux2_1] [inputs_of axtune_mux2_1] [mux2_results]]
} -result {leakage 5.5e-12 worst_vector {A0=0 A1=1 S=1} delay 4.2e-10 slowest_arc {S fall at A0=1 A1=0} disable {} energy 2.1e-14}

# The rise of A0 is slowest at its second side state and the fall at its
# first.
test measure-figures-arcs "every table of every arc gives its slowest side state" -body {
    lrange [dict get [axtune::measure::figures [function_of axtune_mux2_1] [inputs_of axtune_mux2_1] [mux2_results]] arcs] 0 1
} -result {{{A0 rise to X rise when !S} 2.1e-10} {{A0 fall to X fall when !S} 3.0e-10}}

test measure-figures-worst-second "the worst vector wins when it comes last" -body {
    set figures [axtune::measure::figures $and2 {A B} \
        [and2_results {{A 0 B 0} 2e-12 {A 0 B 1} 1e-12 {A 1 B 0} 1e-12 {A 1 B 1} 3e-12} 1.2e-10 1.3e-10]]
    list [dict get $figures worst_vector] [dict get $figures leakage]
} -result {{A=1 B=1} 3e-12}

test measure-figures-worst-first "the worst vector wins when it comes first" -body {
    set figures [axtune::measure::figures $and2 {A B} \
        [and2_results {{A 0 B 0} 3e-12 {A 0 B 1} 1e-12 {A 1 B 0} 1e-12 {A 1 B 1} 2e-12} 1.2e-10 1.3e-10]]
    list [dict get $figures worst_vector] [dict get $figures leakage]
} -result {{A=0 B=0} 3e-12}

test measure-figures-slowest-second "the slower arc wins when it comes second, named with pin, table and side" -body {
    set figures [axtune::measure::figures $and2 {A B} [and2_results $and2_leakage 1.2e-10 1.3e-10]]
    list [dict get $figures delay] [dict get $figures slowest_arc]
} -result {1.3e-10 {B fall at A=1}}

test measure-figures-slowest-first "the slower arc wins when it comes first" -body {
    set figures [axtune::measure::figures $and2 {A B} [and2_results $and2_leakage 1.3e-10 1.2e-10]]
    list [dict get $figures delay] [dict get $figures slowest_arc]
} -result {1.3e-10 {A fall at B=1}}

# The einvn_1's disable arc is the slowest of all here, and must still not
# be taken as its delay.
test measure-figures-three-state "the disable arcs give the disable figure and not the delay" -body {
    set results [dict create leakage {{A 0 TE_B 1} 2e-12 {A 1 TE_B 1} 1e-12} \
        arc0 [arc_result A combinational negative_unate !TE_B \
            {rise {{{TE_B 0} 2.0e-10 1.0e-14}} fall {{{TE_B 0} 1.0e-10 3.0e-15}}}] \
        arc1 [arc_result TE_B three_state_disable positive_unate {} \
            {rise {{{A 1} 9.0e-10 {}}} fall {{{A 0} 8.0e-10 {}}}}] \
        arc2 [arc_result TE_B three_state_enable negative_unate {} \
            {rise {{{A 0} 3.0e-10 1.4e-14}} fall {{{A 1} 2.5e-10 1.3e-14}}}]]
    rounded [axtune::measure::figures [function_of axtune_einvn_1] [inputs_of axtune_einvn_1] $results]
} -result {leakage 2e-12 worst_vector {A=0 TE_B=1} delay 3e-10 slowest_arc {TE_B rise at A=0} disable 9e-10 energy 1.3e-14}

# The first input's energies are 6 fJ and 9 fJ, the second's 40 fJ each.
test measure-figures-energy "the energy is the first input's rise plus fall energy" -body {
    set figures [axtune::measure::figures $and2 {A B} [and2_results $and2_leakage 1.2e-10 1.3e-10]]
    format %.6g [dict get $figures energy]
} -result 1.5e-14

test measure-figures-energy-slowest-side "each table gives the energy of its slowest side state" -body {
    set results [dict replace [mux2_results] arc0 [arc_result A0 combinational positive_unate !S \
        {rise {{{A1 0 S 0} 2.0e-10 1.0e-15} {{A1 1 S 0} 2.1e-10 2.0e-15}}
         fall {{{A1 0 S 0} 3.0e-10 4.0e-15} {{A1 1 S 0} 2.9e-10 8.0e-15}}}]]
    set figures [axtune::measure::figures [function_of axtune_mux2_1] [inputs_of axtune_mux2_1] $results]
    format %.6g [dict get $figures energy]
} -result 6e-15

test measure-figures-no-leakage "job results without the leakage fail" -body {
    axtune::measure::figures [function_of axtune_mux2_1] [inputs_of axtune_mux2_1] [dict remove [mux2_results] leakage]
} -returnCodes error -result {measure: no leakage result}

test measure-figures-no-arc "job results without one arc fail" -body {
    axtune::measure::figures [function_of axtune_mux2_1] [inputs_of axtune_mux2_1] [dict remove [mux2_results] arc2]
} -returnCodes error -result {measure: no result of arc 2}

test measure-figures-garbled-delay "a delay that is not a number fails" -body {
    axtune::measure::figures $and2 {A B} [and2_results $and2_leakage 1.2e-10 1.3e-1O]
} -returnCodes error -result {measure: delay '1.3e-1O' at {A 1} is not a number}

test measure-figures-garbled-leakage "a leakage that is not a number fails" -body {
    axtune::measure::figures $and2 {A B} [and2_results {{A 0 B 0} 1e-12 {A 0 B 1} failed} 1.2e-10 1.3e-10]
} -returnCodes error -result {characterise: leakage of A 0 B 1 is 'failed', not a number}

# LEAKAGE VECTORS OF A THREE-STATE CELL
# The leakage job of a three-state cell passes held = 1, so that
# characterise::leakage takes only the vectors whose output is z, each with
# the output held at 0 and at 1.

proc z_vectors {cell} {
    set function [function_of $cell]
    set vectors {}
    foreach vector [axtune::function::vectors [inputs_of $cell]] {
        if {[axtune::function::output $function $vector] eq "z"} {
            lappend vectors $vector
        }
    }
    return $vectors
}

test measure-held-vectors-einvn "the einvn_1's vectors with the driver off are those with TE_B = 1" -body {
    z_vectors axtune_einvn_1
} -result {{A 0 TE_B 1} {A 1 TE_B 1}}

test measure-held-vectors-ebufn "the ebufn_2's vectors with the driver off are those with TE_B = 1" -body {
    z_vectors axtune_ebufn_2
} -result {{A 0 TE_B 1} {A 1 TE_B 1}}

test measure-held-vectors-mux2 "a mux2_1 has no vector with the driver off" -body {
    z_vectors axtune_mux2_1
} -result {}

# RUN_JOB WITHOUT NGSPICE
# The session, its commands, the leakage and the point are replaced for the
# length of one run_job, so that it writes the bench and calls them without
# ngspice. The stubs record what run_job passed them.

proc with_stubbed_session {script} {
    global stub_deck stub_calls
    set stub_deck ""
    set stub_calls {}
    set stubbed {open_session close_session command leakage point}
    foreach name $stubbed {
        rename axtune::characterise::$name axtune::characterise::Saved_$name
    }
    proc axtune::characterise::open_session {folder deck} {
        set ::stub_deck $deck
        return stub
    }
    proc axtune::characterise::close_session {session} {}
    proc axtune::characterise::command {session text} {
        return {}
    }
    proc axtune::characterise::leakage {session setup function inputs held} {
        lappend ::stub_calls [list leakage $inputs $held]
        return {{A 0} 1e-12}
    }
    proc axtune::characterise::point {session setup arc table side transition load} {
        lappend ::stub_calls [list point $table $side $transition $load]
        return {delay 1e-10 transition 2e-11 energy 1e-15}
    }
    set status [catch {uplevel 1 $script} result options]
    foreach name $stubbed {
        rename axtune::characterise::$name {}
        rename axtune::characterise::Saved_$name axtune::characterise::$name
    }
    return -options $options $result
}

proc stubbed_job {cell variant job} {
    global cases root
    close [file tempfile out_path axtune_measure_job]
    set status [catch {
        with_stubbed_session {
            axtune::measure::run_job $cell $variant tt_025C_1v80 [file join $root cells $cell cell.tcl] \
                [file join $cases measure_ports.spice] unused $job $out_path
        }
        axtune::characterise::read_result $out_path
    } result options]
    file delete $out_path
    return -options $options $result
}

proc deck_sources {} {
    global stub_deck
    return [lmap line [split $stub_deck \n] {
        if {![regexp {^(v_\S+|c_load|r_pull|s_hold) } $line]} {
            continue
        }
        lindex $line 0
    }]
}

test measure-job-leakage-einvn "an einvn_1's leakage job holds the output" -body {
    set result [stubbed_job axtune_einvn_1 axtune leakage]
    list [dict get $result cell] $stub_calls [deck_sources]
} -result {axtune_einvn_1 {{leakage {A TE_B} 1}} {v_pwr v_gnd v_A v_TE_B v_Z}}

test measure-job-leakage-ebufn-hd "the hd ebufn_2's leakage job holds the output" -body {
    set result [stubbed_job axtune_ebufn_2 hd leakage]
    list [dict get $result cell] $stub_calls [deck_sources]
} -result {sky130_fd_sc_hd__ebufn_2 {{leakage {A TE_B} 1}} {v_pwr v_gnd v_A v_TE_B v_Z}}

test measure-job-leakage-mux2 "a mux2_1's leakage job leaves the output free" -body {
    set result [stubbed_job axtune_mux2_1 axtune leakage]
    list [dict get $result cell] $stub_calls [deck_sources]
} -result {axtune_mux2_1 {{leakage {A0 A1 S} 0}} {v_pwr v_gnd v_A0 v_A1 v_S}}

test measure-job-arc-mux2 "an arc job times each side state at 100 ps and 10 fF" -body {
    set result [stubbed_job axtune_mux2_1 axtune arc0]
    list [dict get $result result] $stub_calls [deck_sources]
} -result [list \
    {arc {pin A0 kind combinational sense positive_unate when !S} tables {rise {{{A1 0 S 0} 1e-10 1e-15} {{A1 1 S 0} 1e-10 1e-15}} fall {{{A1 0 S 0} 1e-10 1e-15} {{A1 1 S 0} 1e-10 1e-15}}}} \
    {{point rise {A1 0 S 0} 1e-10 1e-14} {point rise {A1 1 S 0} 1e-10 1e-14} {point fall {A1 0 S 0} 1e-10 1e-14} {point fall {A1 1 S 0} 1e-10 1e-14}} \
    {v_pwr v_gnd v_A0 v_A1 v_S c_load}]

test measure-job-arc-ebufn-load "a drive 2 cell's arc is timed at 20 fF" -body {
    stubbed_job axtune_ebufn_2 hd arc0
    lsort -unique [lmap call $stub_calls {lindex $call end}]
} -result 2e-14

test measure-job-disable-einvn "a disable job pulls the output through a resistor and keeps no energy" -body {
    set result [stubbed_job axtune_einvn_1 axtune arc1]
    list [dict get $result result tables] [deck_sources]
} -result {{rise {{{A 1} 1e-10 1e-15}} fall {{{A 0} 1e-10 1e-15}}} {v_pwr v_gnd v_A v_TE_B c_load r_pull v_pull}}

test measure-job-unknown "a job that the cell does not have fails" -body {
    stubbed_job axtune_mux2_1 axtune arc4
} -returnCodes error -result {measure: axtune_mux2_1 has no job arc4}

# ROW

proc figures_of {leakage delay energy} {
    return [dict create leakage $leakage worst_vector {A=0} delay $delay slowest_arc {A rise} disable "" energy $energy]
}

test measure-row-ratios "each ratio is the cell's figure over the hd neighbour's" -body {
    set row [axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 4e-12 1.2e-10 4e-14] 4.14 4.14]
    lmap column {leak_ratio delay_ratio energy_ratio} {format %.6g [dict get $row $column]}
} -result {0.75 1.25 0.5}

set header corner,leakage_a,hd_leakage_a,leak_ratio,worst_vector,hd_worst_vector,delay_s,hd_delay_s,delay_ratio,slowest_arc,hd_slowest_arc,disable_s,hd_disable_s,energy_j,hd_energy_j,energy_ratio,width_um,hd_width_um,area_um2,hd_area_um2

test measure-row-columns "a row has the columns of the measure file in order" -body {
    set row [axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 4e-12 1.2e-10 4e-14] 4.14 4.14]
    expr {[join [dict keys $row] ,] eq $header}
} -result 1

# The lines of a written measure file, each split at its commas.
proc written_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [lmap line [split [string trimright $text \n] \n] {split $line ,}]
}

# The specification holds the leak ratio to 1.0 and the delay ratio to 1.10.
# Just past and just inside each, the ratio must fall on the right side and
# keep its fourth decimal in the measure file. The file is read here without
# read_csv, which has a known miss.
proc ratio_through_file {own hd figure column} {
    set own_figures [figures_of 1e-12 1e-10 1e-14]
    set hd_figures [figures_of 1e-12 1e-10 1e-14]
    dict set own_figures $figure $own
    dict set hd_figures $figure $hd
    set row [axtune::measure::row tt_025C_1v80 $own_figures $hd_figures 4.14 4.14]
    close [file tempfile path axtune_measure_csv]
    try {
        axtune::measure::write_csv $path [dict create tt_025C_1v80 $row]
        lassign [written_lines $path] names values
    } finally {
        file delete $path
    }
    return [list [dict get $row $column] [lindex $values [lsearch -exact $names $column]]]
}

test measure-row-leak-over "a leak ratio of 1.0001 is over the limit" -body {
    lassign [ratio_through_file 1.0001e-12 1e-12 leakage leak_ratio] ratio written
    list [expr {$ratio > 1.0}] [expr {$written > 1.0}] $written
} -result {1 1 1.0001}

test measure-row-leak-under "a leak ratio of 0.9999 is under the limit" -body {
    lassign [ratio_through_file 0.9999e-12 1e-12 leakage leak_ratio] ratio written
    list [expr {$ratio > 1.0}] [expr {$written > 1.0}] $written
} -result {0 0 0.9999}

test measure-row-delay-over "a delay ratio of 1.1001 is over the limit" -body {
    lassign [ratio_through_file 2.2002e-10 2e-10 delay delay_ratio] ratio written
    list [expr {$ratio > 1.10}] [expr {$written > 1.10}] $written
} -result {1 1 1.1001}

test measure-row-delay-under "a delay ratio of 1.0999 is under the limit" -body {
    lassign [ratio_through_file 2.1998e-10 2e-10 delay delay_ratio] ratio written
    list [expr {$ratio > 1.10}] [expr {$written > 1.10}] $written
} -result {0 0 1.0999}

test measure-row-zero-hd "a zero hd leakage fails" -body {
    axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 0 1.2e-10 4e-14] 4.14 4.14
} -returnCodes error -result {measure: the hd neighbour's leakage at tt_025C_1v80 is 0}

test measure-row-negative-hd "a negative hd delay fails" -body {
    axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 4e-12 -1.2e-10 4e-14] 4.14 4.14
} -returnCodes error -result {measure: the hd neighbour's delay at tt_025C_1v80 is -1.2e-10}

test measure-row-zero-hd-energy "a zero hd energy fails" -body {
    axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 4e-12 1.2e-10 0.0] 4.14 4.14
} -returnCodes error -result {measure: the hd neighbour's energy at tt_025C_1v80 is 0.0}

test measure-row-area "the area is the width times the 4.08 um bit pitch" -body {
    set row [axtune::measure::row tt_025C_1v80 [figures_of 3e-12 1.5e-10 2e-14] [figures_of 4e-12 1.2e-10 4e-14] 4.14 9.66]
    list [dict get $row area_um2] [dict get $row hd_area_um2]
} -result {16.8912 39.4128}

# MEASURE FILE

proc sample_row {corner disable} {
    return [dict create corner $corner leakage_a 3e-12 hd_leakage_a 4e-12 leak_ratio 0.75 \
        worst_vector {A=0 TE_B=1} hd_worst_vector {A=1 TE_B=1} delay_s 2.5e-10 hd_delay_s 2e-10 delay_ratio 1.25 \
        slowest_arc {A rise at TE_B=0} hd_slowest_arc {TE_B rise at A=0} disable_s $disable hd_disable_s $disable \
        energy_j 1.5e-14 hd_energy_j 3e-14 energy_ratio 0.5 width_um 2.3 hd_width_um 2.3 area_um2 9.384 hd_area_um2 9.384]
}

set two_corners [dict create tt_025C_1v80 [sample_row tt_025C_1v80 2e-10] ss_100C_1v60 [sample_row ss_100C_1v60 ""]]

test measure-csv-written "a measure file has the header and one line per corner" -setup {
    close [file tempfile path axtune_measure_csv]
} -body {
    axtune::measure::write_csv $path $two_corners
    set lines [written_lines $path]
    list [expr {[join [lindex $lines 0] ,] eq $header}] [llength $lines] \
        [lmap line [lrange $lines 1 end] {lindex $line 0}] [lindex $lines 2 11]
} -cleanup {
    file delete $path
} -result {1 3 {tt_025C_1v80 ss_100C_1v60} {}}

test measure-csv-round-trip "a measure file reads back as it was written" -setup {
    close [file tempfile path axtune_measure_csv]
} -body {
    axtune::measure::write_csv $path $two_corners
    expr {[axtune::measure::read_csv $path] eq $two_corners}
} -cleanup {
    file delete $path
} -result 1

test measure-csv-comma "a text with a comma is not written" -setup {
    close [file tempfile path axtune_measure_csv]
} -body {
    axtune::measure::write_csv $path [dict create tt_025C_1v80 \
        [dict replace [sample_row tt_025C_1v80 ""] slowest_arc {A rise at TE_B=0,A=1}]]
} -cleanup {
    file delete $path
} -returnCodes error -result {measure: slowest_arc 'A rise at TE_B=0,A=1' holds a comma}

test measure-csv-leading-comma "a text that begins with a comma is not written" -setup {
    close [file tempfile path axtune_measure_csv]
} -body {
    axtune::measure::write_csv $path [dict create tt_025C_1v80 \
        [dict replace [sample_row tt_025C_1v80 ""] worst_vector {,A=0}]]
} -cleanup {
    file delete $path
} -returnCodes error -result {measure: worst_vector ',A=0' holds a comma}

test measure-csv-missing "a missing measure file fails" -body {
    axtune::measure::read_csv [file join $cases measure_no_such.csv]
} -returnCodes error -match glob -result {measure: no measure file *measure_no_such.csv}

test measure-csv-wrong-header "a file with another header fails" -body {
    axtune::measure::read_csv [file join $cases measure_wrong_header.csv]
} -returnCodes error -match glob -result {measure: *measure_wrong_header.csv has the header 'corner,leakage_a,hd_leakage_a,leakage_ratio,*'}

test measure-csv-short-row "a row one field short fails" -body {
    axtune::measure::read_csv [file join $cases measure_short_row.csv]
} -returnCodes error -match glob -result {measure: *measure_short_row.csv has a row of 19 fields: *}

test measure-csv-garbled "a garbled number fails" -body {
    axtune::measure::read_csv [file join $cases measure_garbled_number.csv]
} -returnCodes error -match glob -result {measure: *measure_garbled_number.csv has leak_ratio '3.2e-1x' at tt_025C_1v80}

test measure-csv-empty "an empty file fails" -body {
    axtune::measure::read_csv [file join $cases measure_empty.csv]
} -returnCodes error -match glob -result {measure: *measure_empty.csv has the header ''}

test measure-csv-blank-disable "a blank disable is allowed" -body {
    set row [dict get [axtune::measure::read_csv [file join $cases measure_blank_disable.csv]] tt_025C_1v80]
    list [dict get $row disable_s] [dict get $row hd_disable_s] [dict get $row leak_ratio]
} -result {{} {} 0.75}

test measure-csv-blank-leakage "a blank leakage fails" -body {
    axtune::measure::read_csv [file join $cases measure_blank_leakage.csv]
} -returnCodes error -match glob -result {measure: *measure_blank_leakage.csv has leakage_a '' at tt_025C_1v80}

# DISAGREEMENT

# The measure file gives a delay ratio of 1.25 at both corners. The deck's
# 1.375 at tt is 10 % more, d = 0.1, and its 1.125 at ss 10 % less, d = -0.1.
test measure-disagreement "d is the deck's delay ratio over make measure's, less 1" -body {
    set folder [file join $cases disagreement]
    lmap entry [axtune::measure::disagreement [file join $folder values.csv] $folder axtune_einvn_1] {
        lassign $entry cell corner own deck d
        list $cell $corner $own $deck [format %.4f $d]
    }
} -result {{axtune_einvn_1 tt_025C_1v80 1.25 1.375 0.1000} {axtune_einvn_1 ss_100C_1v60 1.25 1.125 -0.1000}}

test measure-disagreement-missing-row "a corner without the deck's figure fails" -body {
    set folder [file join $cases disagreement]
    axtune::measure::disagreement [file join $folder values_no_ss.csv] $folder axtune_einvn_1
} -returnCodes error -match glob -result {measure: *values_no_ss.csv has no einvn_1_delay_ratio at ss_100C_1v60}

test measure-disagreement-garbled "a garbled figure of the deck fails" -body {
    set folder [file join $cases disagreement]
    axtune::measure::disagreement [file join $folder values_garbled.csv] $folder axtune_einvn_1
} -returnCodes error -result {measure: einvn_1_delay_ratio at ss_100C_1v60 is '1.1.2'}

test measure-disagreement-header "a values file with another header fails" -body {
    set folder [file join $cases disagreement]
    axtune::measure::disagreement [file join $folder values_header.csv] $folder axtune_einvn_1
} -returnCodes error -match glob -result {measure: *values_header.csv has the header 'row,corner,value'}

test measure-disagreement-no-values "a missing values file fails" -body {
    axtune::measure::disagreement [file join $cases no_such_values.csv] [file join $cases disagreement] axtune_einvn_1
} -returnCodes error -match glob -result {measure: no spec values *no_such_values.csv}

test measure-disagreement-no-measure "a cell without a measure file fails" -body {
    set folder [file join $cases disagreement]
    axtune::measure::disagreement [file join $folder values.csv] $folder axtune_mux2_1
} -returnCodes error -match glob -result {measure: no measure file *axtune_mux2_1.csv}

# SIZING AGREEMENT
# The sample rows give a leak ratio of 0.75 and a delay ratio of 1.25 at both
# corners, and at tt a disable ratio of 1.0.

proc agreement {record rows {tolerance 0.02}} {
    global cases
    close [file tempfile path axtune_measure_csv]
    axtune::measure::write_csv $path $rows
    set status [catch {axtune::measure::sizing_agreement [file join $cases sizing $record] $path $tolerance} result]
    file delete $path
    if {$status} {
        error $result
    }
    return $result
}

proc misses {lines} {
    return [lmap line $lines {if {[lindex $line 4]} {lrange $line 0 1} else continue}]
}

test measure-sizing-agree "a record that make measure repeats has no miss" -body {
    set lines [agreement agree.csv $two_corners]
    list [llength $lines] [misses $lines] [lindex $lines 0]
} -result {4 {} {tt_025C_1v80 leak 0.75 0.75 0}}

test measure-sizing-past-above "a record 2.1 % below make measure misses" -body {
    misses [agreement past_above.csv $two_corners]
} -result {{tt_025C_1v80 leak}}

test measure-sizing-within-above "a record 1.9 % below make measure agrees" -body {
    misses [agreement within_above.csv $two_corners]
} -result {}

test measure-sizing-past-below "a record 2.1 % above make measure misses" -body {
    misses [agreement past_below.csv $two_corners]
} -result {{ss_100C_1v60 leak}}

# A measured leak ratio of 0.9375 against the record's 0.75 is 25 % off,
# which binary fractions hold exactly, so a tolerance of 0.25 is met at its
# limit.
proc leak_at_tt {ratio} {
    global two_corners
    return [dict replace $two_corners tt_025C_1v80 [dict replace [dict get $two_corners tt_025C_1v80] leak_ratio $ratio]]
}

test measure-sizing-at-limit "a record off make measure by exactly the tolerance agrees" -body {
    misses [agreement agree.csv [leak_at_tt 0.9375] 0.25]
} -result {}

test measure-sizing-past-limit "a record off make measure by just over the tolerance misses" -body {
    misses [agreement agree.csv [leak_at_tt 0.9376] 0.25]
} -result {{tt_025C_1v80 leak}}

test measure-sizing-disable-larger "a disable ratio over the arcs' is the delay ratio compared" -body {
    set rows [dict replace $two_corners tt_025C_1v80 [dict replace [sample_row tt_025C_1v80 3e-10] hd_disable_s 2e-10]]
    set lines [agreement agree.csv $rows]
    list [misses $lines] [lindex $lines 1 3]
} -result {{{tt_025C_1v80 delay}} 1.5}

test measure-sizing-disable-smaller "a disable ratio under the arcs' leaves the arcs' ratio" -body {
    lindex [agreement agree.csv $two_corners] 1 3
} -result 1.25

test measure-sizing-not-written "a record whose point was not written back is not compared" -body {
    agreement not_written.csv $two_corners
} -result {}

test measure-sizing-no-feasible "a record with no feasible point is not compared" -body {
    agreement no_feasible.csv $two_corners
} -result {}

test measure-sizing-no-chosen "a record without a chosen row fails" -body {
    agreement no_chosen.csv $two_corners
} -returnCodes error -match glob -result "*has no chosen row"

test measure-sizing-garbled "a garbled figure in the chosen row fails" -body {
    agreement garbled.csv $two_corners
} -returnCodes error -match glob -result "*delay_ss_100C_1v60 '1.2x'*"

test measure-sizing-no-corner "a measure file without the slow corner fails" -body {
    agreement agree.csv [dict remove $two_corners ss_100C_1v60]
} -returnCodes error -match glob -result "*has no row at ss_100C_1v60"

test measure-sizing-no-record "a missing record fails" -body {
    agreement no_such.csv $two_corners
} -returnCodes error -match glob -result "*no sizing record*"

# ARC FILE

test measure-arc-label "each kind of arc is named with its edges, kind and condition" -body {
    set labels {}
    foreach cell {axtune_einvn_1 axtune_mux2_1} {
        set plan [plan_of $cell]
        set function [axtune::function::parse [dict get $plan function]]
        set arc_list [axtune::characterise::arcs $function [axtune::characterise::plan_inputs $plan]]
        foreach index {0 1 2} {
            set arc [lindex $arc_list $index]
            lappend labels [axtune::measure::arc_label $arc [lindex [dict keys [dict get $arc edges]] 0] [dict get $function output]]
        }
    }
    set labels
} -result {{A fall to Z rise when !TE_B} {TE_B rise to Z rise (disable)} {TE_B fall to Z rise (enable)} {A0 rise to X rise when !S} {A1 rise to X rise when S} {S fall to X rise when A0&!A1}}

test measure-arc-file-round-trip "an arc file reads back with its quotients" -setup {
    close [file tempfile path axtune_measure_arcs]
} -body {
    axtune::measure::write_arcs $path {{tt_025C_1v80 {A fall to Z rise when !TE_B} 2.5e-10 2e-10}}
    axtune::measure::read_arcs $path
} -cleanup {
    file delete $path
} -result {{tt_025C_1v80 {A fall to Z rise when !TE_B} 2.5e-10 2e-10 1.25}}

test measure-arc-file-comma "an arc name with a comma is not written" -setup {
    close [file tempfile path axtune_measure_arcs]
} -body {
    axtune::measure::write_arcs $path {{tt_025C_1v80 {A fall, Z rise} 2.5e-10 2e-10}}
} -cleanup {
    file delete $path
} -returnCodes error -result {measure: the arc 'A fall, Z rise' holds a comma}

test measure-arc-file-header "an arc file with another header fails" -setup {
    close [file tempfile path axtune_measure_arcs]
    set channel [open $path w]
    puts $channel "corner,arc,delay_s,hd_delay_s"
    puts $channel "tt_025C_1v80,A,1e-10,1e-10"
    close $channel
} -body {
    axtune::measure::read_arcs $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*has the header 'corner,arc,delay_s,hd_delay_s'"

test measure-arc-file-garbled "an arc file with a garbled delay fails" -setup {
    close [file tempfile path axtune_measure_arcs]
    set channel [open $path w]
    puts $channel "corner,arc,delay_s,hd_delay_s,delay_ratio"
    puts $channel "tt_025C_1v80,A,1e-1O,1e-10,1.0"
    close $channel
} -body {
    axtune::measure::read_arcs $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*the figure '1e-1O'*"

test measure-arc-file-empty "an arc file without rows fails" -setup {
    close [file tempfile path axtune_measure_arcs]
    set channel [open $path w]
    puts $channel "corner,arc,delay_s,hd_delay_s,delay_ratio"
    close $channel
} -body {
    axtune::measure::read_arcs $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*has no rows"

test measure-arc-file-missing "a missing arc file fails" -body {
    axtune::measure::read_arcs [file join $cases no_such_arcs.csv]
} -returnCodes error -match glob -result "*no arc file*"

cleanupTests
