package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist function characterise views} {
    source [file join $here .. axtune $step.tcl]
}
set cases [file join $here cases characterise]
set root [file normalize [file join $here ..]]

proc plan_of {cell} {
    global root
    return [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
}

proc arcs_of {cell} {
    set plan [plan_of $cell]
    set function [axtune::function::parse [dict get $plan function]]
    return [axtune::characterise::arcs $function [axtune::characterise::plan_inputs $plan]]
}

# Arcs as lines of pin, kind, sense, when and per table the input edge and
# side vectors, for comparison.
proc arc_lines {arcs} {
    set lines {}
    foreach arc $arcs {
        set tables {}
        dict for {table edge} [dict get $arc edges] {
            lappend tables "$table<-[dict get $edge input] [dict get $edge sides]"
        }
        lappend lines "[dict get $arc pin] [dict get $arc kind] [dict get $arc sense] when{[dict get $arc when]} [join $tables {; }]"
    }
    return $lines
}

# FUNCTIONS

test characterise-function-mux "a mux function reads as a ?: tree" -body {
    set function [axtune::function::parse {X = S ? A1 : A0}]
    list [dict get $function output] [dict get $function inputs] [dict get $function enable] \
        [axtune::function::liberty [dict get $function expression]]
} -result {X {A0 A1 S} {} ((S&A1)|(!S&A0))}

test characterise-function-three-state "z in the outer ?: gives the enable" -body {
    set function [axtune::function::parse {Z = TE_B ? z : !A}]
    list [dict get $function enable] [dict get $function expression] \
        [axtune::function::output $function {A 0 TE_B 0}] [axtune::function::output $function {A 0 TE_B 1}]
} -result {{not {var TE_B}} {not {var A}} 1 z}

test characterise-function-enable-high "z in the false branch enables on a high condition" -body {
    dict get [axtune::function::parse {Z = TE ? !A : z}] enable
} -result {var TE}

test characterise-function-binding "& binds tighter than ^, and ^ tighter than |" -body {
    axtune::function::liberty [dict get [axtune::function::parse {Y = A | B ^ C & D}] expression]
} -result (A|(B^(C&D)))

test characterise-function-no-equals "a function without = fails" -body {
    axtune::function::parse {S ? A1 : A0}
} -returnCodes error -result {function: 'S ? A1 : A0' is not 'OUTPUT = EXPRESSION'}

test characterise-function-open-paren "an unclosed parenthesis fails" -body {
    axtune::function::parse {X = (A & B}
} -returnCodes error -result {function: '(' without ')'}

test characterise-function-inner-z "z inside an expression fails" -body {
    axtune::function::parse {X = A & (S ? z : B)}
} -returnCodes error -match glob -result {*z inside an expression*}

test characterise-function-bad-character "a character outside the grammar fails" -body {
    axtune::function::parse {X = A + B}
} -returnCodes error -result {function: unexpected '+' in ' A + B'}

test characterise-function-left-over "a name after a whole expression fails" -body {
    axtune::function::parse {X = A B}
} -returnCodes error -result {function: 'X = A B' has 'B' left over}

test characterise-function-own-output "a function that reads its output fails" -body {
    axtune::function::parse {X = X & A}
} -returnCodes error -result {function: 'X = X & A' reads its own output}

test characterise-function-verilog "Verilog text keeps ?: and writes ! as ~" -body {
    axtune::function::verilog [dict get [axtune::function::parse {X = S ? A1 : !(A0 & B)}] expression]
} -result {(S ? A1 : ~((A0 & B)))}

test characterise-vectors-order "vectors count up with the first name most significant" -body {
    axtune::function::vectors {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test characterise-condition-cube "vectors that form a cube give one cube" -body {
    axtune::function::condition {A1 S} {{A1 0 S 0} {A1 1 S 0}}
} -result !S

test characterise-condition-minterms "vectors that form no cube give a sum of minterms" -body {
    axtune::function::condition {A B} {{A 0 B 1} {A 1 B 0}}
} -result {(!A&B)|(A&!B)}

test characterise-condition-empty "a condition of no vectors fails" -body {
    axtune::function::condition {A} {}
} -returnCodes error -result {function: a condition of no vectors}

# ARCS

test characterise-arcs-einvn "einvn_1 has a data arc, an enable and a disable" -body {
    arc_lines [arcs_of axtune_einvn_1]
} -result [list \
    "A combinational negative_unate when{!TE_B} rise<-fall {TE_B 0}; fall<-rise {TE_B 0}" \
    "TE_B three_state_disable positive_unate when{} rise<-rise {A 1}; fall<-rise {A 0}" \
    "TE_B three_state_enable negative_unate when{} rise<-fall {A 0}; fall<-fall {A 1}"]

test characterise-arcs-einvp "einvp_1 is enabled by TE rising and disabled by TE falling" -body {
    arc_lines [arcs_of axtune_einvp_1]
} -result [list \
    "A combinational negative_unate when{TE} rise<-fall {TE 1}; fall<-rise {TE 1}" \
    "TE three_state_disable negative_unate when{} rise<-fall {A 1}; fall<-fall {A 0}" \
    "TE three_state_enable positive_unate when{} rise<-rise {A 0}; fall<-rise {A 1}"]

test characterise-arcs-ebufn "ebufn_1, ebufn_2 and ebufn_4 have the same arcs, enabled by TE_B falling" -body {
    lsort -unique [lmap cell {axtune_ebufn_1 axtune_ebufn_2 axtune_ebufn_4} {arc_lines [arcs_of $cell]}]
} -result [list [list \
    "A combinational positive_unate when{!TE_B} rise<-rise {TE_B 0}; fall<-fall {TE_B 0}" \
    "TE_B three_state_disable positive_unate when{} rise<-rise {A 0}; fall<-rise {A 1}" \
    "TE_B three_state_enable negative_unate when{} rise<-fall {A 1}; fall<-fall {A 0}"]]

test characterise-arcs-mux2 "mux2_1 has its data arcs under the select and S both ways" -body {
    arc_lines [arcs_of axtune_mux2_1]
} -result [list \
    "A0 combinational positive_unate when{!S} rise<-rise {A1 0 S 0} {A1 1 S 0}; fall<-fall {A1 0 S 0} {A1 1 S 0}" \
    "A1 combinational positive_unate when{S} rise<-rise {A0 0 S 1} {A0 1 S 1}; fall<-fall {A0 0 S 1} {A0 1 S 1}" \
    "S combinational negative_unate when{A0&!A1} rise<-fall {A0 1 A1 0}; fall<-rise {A0 1 A1 0}" \
    "S combinational positive_unate when{!A0&A1} rise<-rise {A0 0 A1 1}; fall<-fall {A0 0 A1 1}"]

test characterise-jobs-einvn "a three-state cell also gets the output capacitance and held leakage" -body {
    set plan [plan_of axtune_einvn_1]
    lmap job [axtune::characterise::jobs [axtune::function::parse [dict get $plan function]] \
        [axtune::characterise::plan_inputs $plan]] {lindex $job 2}
} -result {A_combinational_negative_unate TE_B_three_state_disable_positive_unate TE_B_three_state_enable_negative_unate capacitance leakage output_capacitance held_leakage}

# CORNERS

test characterise-corner-typical "tt_025C_1v80 reads as tt, 1.8 V and 25 C" -body {
    axtune::characterise::corner tt_025C_1v80
} -result {name tt_025C_1v80 process tt vdd 1.8 temperature 25}

test characterise-corner-cold "a leading n is a negative temperature" -body {
    dict get [axtune::characterise::corner ff_n40C_1v95] temperature
} -result -40

test characterise-corner-fast "ff_n40C_1v95 reads as ff, 1.95 V and -40 C" -body {
    axtune::characterise::corner ff_n40C_1v95
} -result {name ff_n40C_1v95 process ff vdd 1.95 temperature -40}

test characterise-corner-hot "tt_125C_1v80 reads as tt, 1.8 V and 125 C" -body {
    axtune::characterise::corner tt_125C_1v80
} -result {name tt_125C_1v80 process tt vdd 1.8 temperature 125}

test characterise-corner-no-celsius "a temperature without C fails" -body {
    axtune::characterise::corner tt_025_1v80
} -returnCodes error -result {characterise: corner 'tt_025_1v80' is not PROCESS_TEMPERATUREC_VOLTAGE, such as tt_025C_1v80}

test characterise-corner-no-fraction "a voltage without a digit after v fails" -body {
    axtune::characterise::corner tt_025C_1v
} -returnCodes error -result {characterise: corner 'tt_025C_1v' is not PROCESS_TEMPERATUREC_VOLTAGE, such as tt_025C_1v80}

test characterise-corner-garbled "a corner name out of the pattern fails" -body {
    axtune::characterise::corner nokit_25C
} -returnCodes error -match glob -result {characterise: corner 'nokit_25C' is not *}

test characterise-drive "the drive is the last part of the name" -body {
    list [axtune::characterise::drive axtune_mux2_1] [axtune::characterise::drive axtune_ebufn_2] \
        [axtune::characterise::drive axtune_ebufn_4]
} -result {1 2 4}

test characterise-drive-missing "a name without a drive fails" -body {
    axtune::characterise::drive axtune_mux2
} -returnCodes error -match glob -result {*no drive strength*}

# SIDE STATE AND LEAKAGE REDUCTION

test characterise-slowest-second "the slower side vector wins when it comes second" -body {
    axtune::characterise::slowest {{S 0} {1.0 2.0} {S 1} {1.5 2.0}}
} -result {S 1}

test characterise-slowest-first "the slower side vector wins when it comes first" -body {
    axtune::characterise::slowest {{S 0} {1.5 2.0} {S 1} {1.0 2.0}}
} -result {S 0}

test characterise-slowest-tie "of two equal side vectors the first wins" -body {
    axtune::characterise::slowest {{S 0} {1.0 2.0} {S 1} {2.0 1.0}}
} -result {S 0}

test characterise-slowest-none "no side vector fails" -body {
    axtune::characterise::slowest {}
} -returnCodes error -result {characterise: no side vector to choose from}

test characterise-worst-second "the worst vector wins when it comes second" -body {
    axtune::characterise::worst_leakage {{A 0} 1e-12 {A 1} 3e-12}
} -result {{A 1} 3e-12}

test characterise-worst-first "the worst vector wins when it comes first" -body {
    axtune::characterise::worst_leakage {{A 0} 3e-12 {A 1} 1e-12}
} -result {{A 0} 3e-12}

test characterise-worst-garbled "a leakage that is not a number fails" -body {
    axtune::characterise::worst_leakage {{A 0} 3e-12 {A 1} nan}
} -returnCodes error -result {characterise: leakage of A 1 is 'nan', not a number}

test characterise-worst-empty "no leakage figures fail" -body {
    axtune::characterise::worst_leakage {}
} -returnCodes error -result {characterise: no leakage figures to reduce}

test characterise-vector-drawn "a vector's leakage is the drawn current when that is larger" -body {
    axtune::characterise::vector_leakage 4.5e-12 1.5e-12
} -result 4.5e-12

test characterise-vector-returned "a vector's leakage is the returned current when that is larger" -body {
    axtune::characterise::vector_leakage 1.5e-12 4.5e-12
} -result 4.5e-12

# BEND AND SETTLING LIMITS
# The bend limit is 2 % of the simulated value, or 1 ps where that is more.
# A midpoint of 100 ps misses a line through 90 and 106.2 ps (98.1 ps at the
# middle) by 1.9 ps, inside the 2 ps limit, and one through 90 and 105.8 ps
# (97.9 ps) by 2.1 ps, past it.

test characterise-bend-inside-limit "a midpoint off the line by less than the limit is not a bend" -body {
    expr {[axtune::characterise::bend 90e-12 106.2e-12 0.5 100e-12] > 1}
} -result 0

test characterise-bend-past-limit "a midpoint off the line by a little more is a bend" -body {
    expr {[axtune::characterise::bend 90e-12 105.8e-12 0.5 100e-12] > 1}
} -result 1

test characterise-bend-floor "under 50 ps the 1 ps floor holds" -body {
    list [expr {[axtune::characterise::bend 10e-12 10e-12 0.5 10.9e-12] > 1}] \
        [expr {[axtune::characterise::bend 10e-12 10e-12 0.5 11.1e-12] > 1}]
} -result {0 1}

test characterise-settled-limit "an output settles within 2 % of the swing" -body {
    list [axtune::characterise::settled 1.765 1 1.8] [axtune::characterise::settled 1.763 1 1.8] \
        [axtune::characterise::settled 0.035 0 1.8] [axtune::characterise::settled 0.037 0 1.8]
} -result {1 0 1 0}

# NGSPICE RESULTS

test characterise-result-read "a measure line gives its value" -body {
    axtune::characterise::result {{ngspice 7 -> meas tran delay trig v(A)} {delay               =  1.155460e-10 targ=  1.2e-09 trig=  1.0e-09}} delay
} -result 1.15546e-10

test characterise-result-print "a print line of a current gives its value" -body {
    axtune::characterise::result {{i(v_pwr) = -3.25e-12}} i(v_pwr)
} -result -3.25e-12

test characterise-result-failed "a failed measure fails" -body {
    axtune::characterise::result {{Error: measure  delay  (TRIG) : out of interval} { meas tran delay trig v(A) failed!}} delay
} -returnCodes error -match glob -result {characterise: no value of delay in the ngspice output*}

test characterise-result-garbled "a value that is not a number fails" -body {
    axtune::characterise::result {{delay = failed}} delay
} -returnCodes error -result {characterise: delay is 'failed', not a number}

test characterise-result-missing-file "a job without a result file fails" -body {
    axtune::characterise::read_result [file join $cases no_such_result.tcl]
} -returnCodes error -match glob -result {characterise: no result *}

test characterise-result-garbled-file "a result file that is not a job result fails" -body {
    axtune::characterise::read_result [file join $cases middle.lib]
} -returnCodes error -match glob -result {*is not a job result}

test characterise-session-bad-deck "a bench that ngspice cannot read fails at the start" -setup {
    close [file tempfile folder axtune_session]
    file delete $folder
} -body {
    axtune::characterise::open_session $folder "* a bench with an unknown cell\nv_a a 0 1\nx_cell a nokit_cell\n.end\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {characterise: ngspice could not read the bench*}

test characterise-session-refused "a command that ngspice refuses fails" -setup {
    close [file tempfile folder axtune_session]
    file delete $folder
} -body {
    set session [axtune::characterise::open_session $folder "* a divider\nv_a a 0 1\nr_a a 0 1k\n.end\n"]
    set status [catch {axtune::characterise::command $session "alter r_nosuch 2k"} message]
    axtune::characterise::close_session $session
    list $status $message
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {characterise: ngspice refused 'alter r_nosuch 2k': *}}

# A source ramped from 1 ns for 1 ns, 0.6 ns from 20 % to 80 %, read before,
# during and after its ramp.
proc ramp_levels {edge} {
    close [file tempfile folder axtune_session]
    file delete $folder
    set session [axtune::characterise::open_session $folder "* a ramp\nv_a a 0 pwl(0 0 1 0)\nr_a a 0 1k\n.end\n"]
    try {
        axtune::characterise::set_ramp $session a $edge 1e-9 0.6e-9 1.8
        axtune::characterise::run_transient $session 3e-9
        return [lmap time {0.5e-9 1.5e-9 2.5e-9} {
            format %.3f [axtune::characterise::measure $session "find v(a) at=$time" level]
        }]
    } finally {
        axtune::characterise::close_session $session
        file delete -force $folder
    }
}

test characterise-ramp-levels "a rising ramp goes from 0 V to the supply and a falling one back" -body {
    list [ramp_levels rise] [ramp_levels fall]
} -result {{0.000 0.900 1.800} {1.800 0.900 0.000}}

# LIBERTY MIDDLES

test characterise-middle-entry "the middle entry of each table is read" -body {
    lmap entry [axtune::views::liberty_middles [file join $cases middle.lib]] {
        list [dict get $entry pin] [dict get $entry table] [dict get $entry value]
    }
} -result {{A cell_rise 0.5} {A cell_fall 1.5}}

test characterise-middle-template "tables that name the template of their shape are read" -body {
    lmap entry [axtune::views::liberty_middles [file join $cases middle_template.lib]] {
        list [dict get $entry pin] [dict get $entry table] [dict get $entry value]
    }
} -result {{A cell_rise 0.5} {A cell_fall 1.5}}

test characterise-middle-short-row "a table row one value short fails" -body {
    axtune::views::liberty_middles [file join $cases short_row.lib]
} -returnCodes error -match glob -result {*a row of table cell_rise of case_1 has 2 values}

test characterise-middle-garbled "a middle entry that is not a number fails" -body {
    axtune::views::liberty_middles [file join $cases garbled_value.lib]
} -returnCodes error -match glob -result {*'x.5' is not a number}

test characterise-middle-missing "a missing Liberty fails" -body {
    axtune::views::liberty_middles [file join $cases no_such.lib]
} -returnCodes error -match glob -result {views: no Liberty *}

# VERILOG AGAINST LIBERTY
# Each specify delay of the committed Verilog is found again in the committed
# typical Liberty, read here without the views code: the middle entry of
# each table of the pin's timing groups, the largest where there are several.

proc middle_of {text} {
    regexp {index_1\("([^"]*)"\)} $text -> first
    regexp {index_2\("([^"]*)"\)} $text -> second
    set rows [regexp -all -inline {"[-0-9.e, ]+"} [lindex [regexp -inline {values\((.*?)\);} $text] 1]]
    set row [split [string trim [lindex $rows [expr {[llength [split $first ,]] / 2}]] {"}] ,]
    return [string trim [lindex $row [expr {[llength [split $second ,]] / 2}]]]
}

proc typical_delays {cell} {
    global root
    set channel [open [file join $root lib axtune__tt_025C_1v80.lib]]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "    cell (" $text [expr {$start + 10}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set delays [dict create]
    foreach group [lrange [split [string map [list "timing () \{" \x01] [string range $text $start $end]] \x01] 1 end] {
        regexp {related_pin : "([^"]+)"} $group -> pin
        regexp {timing_type : "([^"]+)"} $group -> kind
        foreach table {cell_rise cell_fall} {
            if {![regexp -indices "$table \\(\\w+\\)" $group found]} {
                continue
            }
            set at [lindex $found 0]
            set value [middle_of [string range $group $at [string first "\}" $group $at]]]
            set key [list $pin $kind $table]
            if {![dict exists $delays $key] || $value > [dict get $delays $key]} {
                dict set delays $key $value
            }
        }
    }
    return $delays
}

proc specify_delays {cell} {
    global root
    set channel [open [file join $root verilog $cell.v]]
    set text [read $channel]
    close $channel
    set paths [dict create]
    foreach {- pin values} [regexp -all -inline {\((\w+) => \w+\) = \(([^)]*)\);} $text] {
        dict set paths $pin [lmap value [split $values ,] {string trim $value}]
    }
    return $paths
}

test characterise-verilog-timescale "Verilog counts in ns, as the Liberty does" -body {
    set channel [open [file join $root verilog axtune_mux2_1.v]]
    set text [read $channel]
    close $channel
    regexp -inline {`timescale \S+} $text
} -result {{`timescale 1ns}}

test characterise-verilog-mux2 "each mux2_1 delay is the middle of its Liberty table" -body {
    set liberty [typical_delays axtune_mux2_1]
    set problems {}
    dict for {pin values} [specify_delays axtune_mux2_1] {
        set expected [list [dict get $liberty [list $pin combinational cell_rise]] \
            [dict get $liberty [list $pin combinational cell_fall]]]
        if {$values ne $expected} {
            lappend problems "$pin: $values against $expected"
        }
    }
    list [dict size [specify_delays axtune_mux2_1]] $problems
} -result {3 {}}

test characterise-verilog-einvn "the einvn_1 delays, the three-state ones from the enable and disable tables" -body {
    set liberty [typical_delays axtune_einvn_1]
    set specify [specify_delays axtune_einvn_1]
    set expected_a [list [dict get $liberty {A combinational cell_rise}] [dict get $liberty {A combinational cell_fall}]]
    set enable_rise [dict get $liberty {TE_B three_state_enable cell_rise}]
    set enable_fall [dict get $liberty {TE_B three_state_enable cell_fall}]
    set expected_te [list $enable_rise $enable_fall [dict get $liberty {TE_B three_state_disable cell_rise}] \
        $enable_rise [dict get $liberty {TE_B three_state_disable cell_fall}] $enable_fall]
    list [expr {[dict get $specify A] eq $expected_a}] [expr {[dict get $specify TE_B] eq $expected_te}]
} -result {1 1}

# KIT EBUFN_2 IN SLEEP
# The design review's vector (R3): with TE_B = 1, A = 0 and Z held at 0,
# most of the current of the kit's ebufn_2 comes from VPB, not VPWR. A
# definition that missed the well current would give about 1.5 pA here.

test characterise-ebufn2-well-current "the kit's ebufn_2 sleep vector counts the well current" -setup {
    close [file tempfile folder axtune_ebufn2]
    file delete $folder
} -body {
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set cell sky130_fd_sc_hd__ebufn_2
    set corner [axtune::characterise::corner tt_025C_1v80]
    set deck [axtune::characterise::deck $cell [axtune::characterise::ports $kit $cell] $corner $kit {A TE_B Z} Z {}]
    set session [axtune::characterise::open_session $folder $deck]
    set status [catch {
        axtune::characterise::side_levels $session {A 0 TE_B 1 Z 0} 1.8
        axtune::characterise::supply_currents $session
    } result]
    axtune::characterise::close_session $session
    if {$status} {
        error $result
    }
    lassign $result drawn returned
    set leakage [axtune::characterise::vector_leakage $drawn $returned]
    list [expr {$drawn > 3.5e-12 && $drawn < 5.5e-12}] [expr {$returned < $drawn / 2}] [expr {$leakage == $drawn}] \
        [format "drawn %.3g A, returned %.3g A" $drawn $returned]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 1 1 *}

# BENCH
# The cell's body ports take the rails, and the extra lines come after the
# cell and before the closing line.

test characterise-deck-tail "a bench ends with the cell, the extra lines and .end" -body {
    set deck [axtune::characterise::deck cell {A VGND VNB VPB VPWR Z} [axtune::characterise::corner tt_025C_1v80] \
        cell.spice A Z {{.tran 1n 2n}}]
    lrange [split [string trimright $deck \n] \n] end-2 end
} -result {{x_cell A VGND VGND VPWR VPWR Z cell} {.tran 1n 2n} .end}

# MODELS

set models_library [file join $cases models library.spice]
set models_folder [file dirname [file normalize $models_library]]

test characterise-models-section "the section's parameters and continuous models, with whole paths" -body {
    axtune::characterise::models tt $models_library
} -result [list {.param MC_MM_SWITCH=0} {.param corner_factor=1} \
    ".include \"$models_folder/continuous/parameters_fet_tt.spice\"" \
    ".include \"$models_folder/continuous/models_fet.spice\""]

test characterise-models-prefix "tt does not read the section tt_mm" -body {
    lindex [axtune::characterise::models tt_mm $models_library] 0
} -result {.param MC_MM_SWITCH=1}

test characterise-models-no-section "a process that the library lacks fails" -body {
    axtune::characterise::models fs $models_library
} -returnCodes error -match glob -result "*has no section fs"

test characterise-models-no-fet "a section without the FET models fails" -body {
    axtune::characterise::models ss $models_library
} -returnCodes error -match glob -result "*includes no FET models"

test characterise-models-unread-line "a line other than a parameter or an include fails" -body {
    axtune::characterise::models ff $models_library
} -returnCodes error -match glob -result "*does not read: .option scale=1e-6"

test characterise-models-no-end "a section without .endl fails" -body {
    axtune::characterise::models sf $models_library
} -returnCodes error -match glob -result "*has no .endl"

test characterise-models-no-library "a missing library fails" -body {
    axtune::characterise::models tt [file join $cases models nokit.spice]
} -returnCodes error -match glob -result "*no model library*"

test characterise-checked-corner "a corner with a section in the library reads" -body {
    axtune::characterise::checked_corner tt_125C_1v80 $models_library
} -result {name tt_125C_1v80 process tt vdd 1.8 temperature 125}

test characterise-checked-corner-nokit "a corner whose process has no section fails" -body {
    axtune::characterise::checked_corner nokit_025C_1v80 $models_library
} -returnCodes error -match glob -result "*has no section nokit"

test characterise-checked-corner-garbled "a garbled corner fails before the library is read" -body {
    axtune::characterise::checked_corner tt_025C_1v [file join $cases models nokit.spice]
} -returnCodes error -match glob -result "characterise: corner 'tt_025C_1v' is not *"

# A wrong corner at the command line stops before any job and writes nothing.
proc command_refusal {args} {
    global root
    close [file tempfile folder axtune_corner]
    file delete $folder
    set code [catch {exec [info nameofexecutable] [file join $root axtune axtune.tcl] {*}[string map [list OUT $folder] $args] 2>@1} message]
    set written [file exists $folder]
    file delete -force $folder
    return [list $code $written [regsub {/\S+ has} [lindex [split $message \n] 0] {LIBRARY has}]]
}

test characterise-command-nokit "characterise at nokit_025C_1v80 is refused and writes no Liberty" -body {
    command_refusal characterise nokit_025C_1v80 OUT axtune_mux2_1
} -result {1 0 {axtune: characterise: LIBRARY has no section nokit}}

test characterise-command-measure-nokit "make measure at nokit_025C_1v80 is refused and writes no folder" -body {
    command_refusal measure -corners {ff_n40C_1v95 nokit_025C_1v80} OUT axtune_mux2_1
} -result {1 0 {axtune: characterise: LIBRARY has no section nokit}}

test characterise-command-measure-garbled "make measure at a garbled corner is refused and writes no folder" -body {
    command_refusal measure -corners tt_125_1v80 OUT axtune_mux2_1
} -result {1 0 {axtune: characterise: corner 'tt_125_1v80' is not PROCESS_TEMPERATUREC_VOLTAGE, such as tt_025C_1v80}}

test characterise-models-kit "the kit's typical section keeps the FET models and drops the legacy ones" -body {
    set lines [axtune::characterise::models tt]
    list [llength [lsearch -all -regexp $lines {continuous/models_fet\.spice"$}]] \
        [llength [lsearch -all -regexp $lines {corners/|rescap/}]]
} -result {1 0}

# JOB RUNNER
# Two jobs at a limit of one. The first ends after 0.3 s and leaves a mark,
# and the second tells whether the mark was there when it started.
test characterise-jobs-limit "at a limit of one job the second starts after the first has ended" -setup {
    close [file tempfile scratch axtune_jobs]
    file delete $scratch
} -body {
    set queue {}
    foreach name {first second} script {
        {sleep 0.3; touch "$0/first.done"; echo "job first result ended" > "$0/first/result.tcl"}
        {if test -e "$0/first.done"; then seen=after; else seen=during; fi; echo "job second result $seen" > "$0/second/result.tcl"}
    } {
        lappend queue [list $name test/$name [file join $scratch $name] [list sh -c $script $scratch]]
    }
    dict get [axtune::characterise::run_jobs $root $queue 1] second result
} -cleanup {
    file delete -force $scratch
} -result after

cleanupTests
