package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist function characterise views measure size datasheet} {
    source [file join $here .. axtune $step.tcl]
}
set cases [file join $here cases datasheet]
set root [file normalize [file join $here ..]]

# A made-up measurement of einvn_1: 3 pA against 4 pA of leakage, 250 ps
# against 200 ps of delay, 15 fJ against 30 fJ of energy at both corners.
proc sample_row {corner} {
    return [dict create corner $corner leakage_a 3e-12 hd_leakage_a 4e-12 leak_ratio 0.75 \
        worst_vector {A=0 TE_B=1} hd_worst_vector {A=1 TE_B=1} delay_s 2.5e-10 hd_delay_s 2e-10 delay_ratio 1.25 \
        slowest_arc {A rise at TE_B=0} hd_slowest_arc {TE_B rise at A=0} disable_s 2e-10 hd_disable_s 2e-10 \
        energy_j 1.5e-14 hd_energy_j 3e-14 energy_ratio 0.5 width_um 2.3 hd_width_um 2.3 area_um2 9.384 hd_area_um2 9.384]
}

set sample_arcs {
    {tt_025C_1v80 {A fall to Z rise when !TE_B} 2.5e-10 2e-10}
    {tt_025C_1v80 {TE_B rise to Z rise (disable)} 1.2e-10 1.5e-10}
    {ss_100C_1v60 {A fall to Z rise when !TE_B} 3.5e-10 3e-10}
    {ss_100C_1v60 {TE_B rise to Z rise (disable)} 1.6e-10 2e-10}
}

# A project root of one cell with its plan and a record from the cases, and
# a measure folder written from the sample rows.
proc sample_root {record} {
    global root cases sample_arcs
    set folder [file join [::tcltest::temporaryDirectory] datasheet_root]
    file delete -force $folder
    file mkdir [file join $folder cells axtune_einvn_1] [file join $folder measure]
    file copy [file join $root cells axtune_einvn_1 cell.tcl] [file join $folder cells axtune_einvn_1]
    if {$record ne ""} {
        file copy [file join $cases $record] [file join $folder cells axtune_einvn_1 sizing.csv]
    }
    axtune::measure::write_csv [file join $folder measure axtune_einvn_1.csv] \
        [dict create tt_025C_1v80 [sample_row tt_025C_1v80] ss_100C_1v60 [sample_row ss_100C_1v60]]
    axtune::measure::write_arcs [file join $folder measure axtune_einvn_1_arcs.csv] $sample_arcs
    return $folder
}

# Writes the sample datasheet and returns its lines, or the error.
proc sample_page {folder {liberty liberty}} {
    global cases
    set out [file join $folder out]
    axtune::datasheet::write $folder axtune_einvn_1 [file join $folder measure] [file join $cases $liberty] $out
    set channel [open [file join $out axtune_einvn_1.md]]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc row_of {lines prefix} {
    set found [lsearch -all -inline -glob $lines "$prefix*"]
    if {[llength $found] != 1} {
        error "[llength $found] lines start with '$prefix'"
    }
    return [lmap cell [lrange [split [lindex $found 0] |] 1 end-1] {string trim $cell}]
}

proc written {folder} {
    return [lsort [glob -nocomplain -tails -directory [file join $folder out] *]]
}

# LIBERTY

test datasheet-liberty-pins "the pins of a cell with direction and capacitance, and an output without one" -body {
    list [axtune::datasheet::liberty_pins [file join $cases liberty axtune__tt_025C_1v80.lib] axtune_einvn_1] \
        [axtune::datasheet::liberty_pins [file join $cases liberty axtune__tt_025C_1v80.lib] axtune_mux2_1]
} -result {{A {direction input capacitance 0.00231455} TE_B {direction input capacitance 0.00460664} Z {direction output capacitance 0.00136967}} {A0 {direction input capacitance 0.0024} X {direction output}}}

test datasheet-liberty-no-cell "a Liberty file without the cell fails" -body {
    axtune::datasheet::liberty_pins [file join $cases liberty axtune__tt_025C_1v80.lib] axtune_mux4_1
} -returnCodes error -match glob -result "*has no cell axtune_mux4_1"

test datasheet-liberty-missing "a missing Liberty file fails" -body {
    axtune::datasheet::liberty_pins [file join $cases liberty nokit.lib] axtune_einvn_1
} -returnCodes error -match glob -result "*no Liberty file*"

test datasheet-liberty-unit "a Liberty file that counts capacitance in fF fails" -body {
    axtune::datasheet::liberty_pins [file join $cases unit_ff.lib] axtune_einvn_1
} -returnCodes error -match glob -result "*does not count capacitance in pF"

test datasheet-liberty-input-capacitance "an input without capacitance fails" -body {
    axtune::datasheet::liberty_pins [file join $cases no_input_capacitance.lib] axtune_einvn_1
} -returnCodes error -match glob -result "*pin A of axtune_einvn_1 * has no capacitance"

test datasheet-liberty-garbled "a garbled capacitance fails" -body {
    axtune::datasheet::liberty_pins [file join $cases liberty_garbled axtune__tt_025C_1v80.lib] axtune_einvn_1
} -returnCodes error -match glob -result "*pin TE_B * has the capacitance '4.6x'"

test datasheet-liberty-unended "a cell that does not end fails" -body {
    axtune::datasheet::liberty_pins [file join $cases unended.lib] axtune_einvn_1
} -returnCodes error -match glob -result "*does not end"

# SIZING RECORD

test datasheet-record-chosen "the chosen row of a record" -body {
    set row [axtune::datasheet::chosen [axtune::datasheet::read_record [file join $cases record.csv]]]
    list [dict get $row move] [dict get $row output_pull_up_w]
} -result {{output_pull_up w_down} 0.84}

test datasheet-record-no-feasible "a record with no feasible point has no chosen row" -body {
    axtune::datasheet::chosen [axtune::datasheet::read_record [file join $cases record_no_feasible.csv]]
} -result {}

test datasheet-record-none-chosen "a record without a chosen row that does not say why fails" -body {
    axtune::datasheet::chosen [axtune::datasheet::read_record [file join $cases record_none_chosen.csv]]
} -returnCodes error -match glob -result "*no chosen row and does not say why"

test datasheet-record-two-chosen "a record with two chosen rows fails" -body {
    axtune::datasheet::chosen [axtune::datasheet::read_record [file join $cases record_two_chosen.csv]]
} -returnCodes error -match glob -result "*has 2 chosen rows"

test datasheet-record-unnamed "a record that does not name its run fails" -body {
    axtune::datasheet::read_record [file join $cases record_unnamed.csv]
} -returnCodes error -match glob -result "*does not name the run that made it"

test datasheet-record-garbled "a record with a garbled figure fails" -body {
    axtune::datasheet::read_record [file join $cases record_garbled.csv]
} -returnCodes error -match glob -result "*delay_tt_025C_1v80 '1.O5'"

test datasheet-record-missing "a missing record fails" -body {
    axtune::datasheet::read_record [file join $cases no_such.csv]
} -returnCodes error -match glob -result "*no sizing record*"

# PAGE
# Each kind of figure on the page is the entry of the measure file, the arc
# file or the Liberty file that it came from, in the page's unit.

test datasheet-page-leakage "the leakage row holds both currents in pA and their quotient" -body {
    set lines [sample_page [sample_root record.csv]]
    set row [row_of $lines "| ss_100C_1v60 | 3.00 |"]
    list $row [expr {[lindex $row 5] == [format %.3f [expr {3.00 / 4.00}]]}]
} -result {{ss_100C_1v60 3.00 {A=0 TE_B=1} 4.00 {A=1 TE_B=1} 0.750} 1}

test datasheet-page-summary "the summary gives both ratios at both corners and the widths in tracks" -body {
    lindex [sample_page [sample_root record.csv]] 6
} -result {Against sky130_fd_sc_hd__einvn_1: sleep leakage 0.750 and worst delay 1.250 at tt_025C_1v80, sleep leakage 0.750 and worst delay 1.250 at ss_100C_1v60, in 5 tracks against 5.}

test datasheet-page-delay "each arc row holds its delays in ps" -body {
    row_of [sample_page [sample_root record.csv]] "| ss_100C_1v60 | TE_B rise"
} -result {ss_100C_1v60 {TE_B rise to Z rise (disable)} 160.0 200.0 0.800}

test datasheet-page-energy "the energy row holds both energies in fJ" -body {
    row_of [sample_page [sample_root record.csv]] "| tt_025C_1v80 | 15.00"
} -result {tt_025C_1v80 15.00 30.00 0.500}

test datasheet-page-capacitance "each pin row holds its Liberty capacitance in fF" -body {
    row_of [sample_page [sample_root record.csv]] "| TE_B |"
} -result {TE_B input 4.61 4.61}

test datasheet-page-area "the area rows hold the widths, tracks and areas" -body {
    set lines [sample_page [sample_root record.csv]]
    list [row_of $lines "| width"] [row_of $lines "| tracks"]
} -result {{{width (um)} 2.30 2.30 1.000} {{tracks of 0.46 um} 5 5 {}}}

test datasheet-page-sizes "the sizes are the chosen row's" -body {
    row_of [sample_page [sample_root record.csv]] "| output_pull_up |"
} -result {output_pull_up {MP_A, MP_TE} 0.84 0.15 1}

test datasheet-page-no-feasible "a cell with no feasible point gives its starting sizes and says so" -body {
    set lines [sample_page [sample_root record_no_feasible.csv]]
    list [row_of $lines "| output_pull_up |"] [llength [lsearch -all -glob $lines "It found no point within the area bound*"]]
} -result {{output_pull_up {MP_A, MP_TE} 1.00 0.15 1} 1}

test datasheet-page-generator-line "the page and the plot name their generator first" -body {
    set folder [sample_root record.csv]
    set lines [sample_page $folder]
    set channel [open [file join $folder out axtune_einvn_1.svg]]
    set svg [split [read $channel] \n]
    close $channel
    list [string match "<!-- Generated by axtune/datasheet.tcl*" [lindex $lines 0]] \
        [string match "<!-- Generated by axtune/datasheet.tcl*" [lindex $svg 1]]
} -result {1 1}

test datasheet-page-same-twice "two runs write the same page and plot" -body {
    set folder [sample_root record.csv]
    set first [sample_page $folder]
    set channel [open [file join $folder out axtune_einvn_1.svg]]
    set first_svg [read $channel]
    close $channel
    set second [sample_page $folder]
    set channel [open [file join $folder out axtune_einvn_1.svg]]
    set second_svg [read $channel]
    close $channel
    list [expr {$first eq $second}] [expr {$first_svg eq $second_svg}]
} -result {1 1}

# REFUSALS
# Each refusal leaves the output folder without a page or a plot.

test datasheet-refuse-measure-missing "a missing measure file writes nothing" -body {
    set folder [sample_root record.csv]
    file delete [file join $folder measure axtune_einvn_1.csv]
    list [catch {sample_page $folder} message] [string match "*no measure file*" $message] [written $folder]
} -result {1 1 {}}

test datasheet-refuse-measure-garbled "a garbled measure file writes nothing" -body {
    set folder [sample_root record.csv]
    set channel [open [file join $folder measure axtune_einvn_1.csv] a]
    puts $channel "ss_100C_1v60,oops"
    close $channel
    list [catch {sample_page $folder} message] [string match "*a row of 2 fields*" $message] [written $folder]
} -result {1 1 {}}

test datasheet-refuse-arcs-garbled "a garbled arc file writes nothing" -body {
    set folder [sample_root record.csv]
    set channel [open [file join $folder measure axtune_einvn_1_arcs.csv] a]
    puts $channel "ss_100C_1v60,A fall to Z fall,1.0e-10,none,1.0"
    close $channel
    list [catch {sample_page $folder} message] [string match "*the figure 'none'*" $message] [written $folder]
} -result {1 1 {}}

test datasheet-refuse-liberty "a garbled Liberty file writes nothing" -body {
    set folder [sample_root record.csv]
    list [catch {sample_page $folder liberty_garbled} message] [string match "*capacitance '4.6x'*" $message] \
        [written $folder]
} -result {1 1 {}}

test datasheet-refuse-record "a garbled sizing record writes nothing" -body {
    set folder [sample_root record_garbled.csv]
    list [catch {sample_page $folder} message] [string match "*'1.O5'*" $message] [written $folder]
} -result {1 1 {}}

test datasheet-refuse-record-missing "a missing sizing record writes nothing" -body {
    set folder [sample_root ""]
    list [catch {sample_page $folder} message] [string match "*no sizing record*" $message] [written $folder]
} -result {1 1 {}}

# PLOT

test datasheet-plot-bound "the plot draws the delay bound of cell.tcl's d at the slow corner" -body {
    set record [axtune::datasheet::read_record [file join $cases record.csv]]
    set script [axtune::datasheet::plot_script axtune_einvn_1 sky130_fd_sc_hd__einvn_1 $record \
        [axtune::datasheet::chosen $record] {tt_025C_1v80 0.0 ss_100C_1v60 0.1}]
    regexp {set arrow from ([0-9.]+),} $script -> bound
    set bound
} -result 1.00000

test datasheet-plot-points "the plot holds the simulated points by verdict and the chosen one" -body {
    set record [axtune::datasheet::read_record [file join $cases record.csv]]
    set script [split [axtune::datasheet::plot_script axtune_einvn_1 sky130_fd_sc_hd__einvn_1 $record \
        [axtune::datasheet::chosen $record] {tt_025C_1v80 0.0 ss_100C_1v60 0.0}] \n]
    lmap name {infeasible feasible chosen neighbour} {
        lindex $script [expr {[lsearch -exact $script "\$$name << EOD"] + 1}]
    }
} -result {{1.12374 1.02271} {1.08 0.98} {1.08 0.98} {1.0 1.0}}

file delete -force [file join [::tcltest::temporaryDirectory] datasheet_root]
cleanupTests
