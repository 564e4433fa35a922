package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template views} {
    source [file join $here .. axtune $step.tcl]
}
set cases [file join $here cases views]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# MCON OBSTRUCTIONS

test views-contacts "the mcon rectangles of a layout in Magic's units" -body {
    axtune::views::contacts [file join $cases cell.mag] viali
} -result {{29 799 63 833} {121 -17 155 17}}

test views-contacts-missing "a missing layout fails" -body {
    axtune::views::contacts [file join $cases no_such.mag] viali
} -returnCodes error -match glob -result "views: no layout *"

test views-contacts-garbled "a short rectangle among the contacts fails" -body {
    axtune::views::contacts [file join $cases garbled.mag] viali
} -returnCodes error -match glob -result "*has the line 'rect 121 -17 155' among its viali"

test views-cuts-into-obs "the cuts join the end of an OBS that the macro has" -body {
    set text [axtune::views::add_cuts [read_case with_obs.lef] axtune_case {{29 799 63 833}}]
    lrange [split $text \n] 11 16
} -result {{        RECT 0.195 0.345 0.365 3.745 ;} {      LAYER mcon ;} {        RECT 0.145 3.995 0.315 4.165 ;} {  END} {END axtune_case} {END LIBRARY}}

test views-cuts-new-obs "a macro without OBS gets one for the cuts" -body {
    set text [axtune::views::add_cuts [read_case without_obs.lef] axtune_case {{29 799 63 833} {121 -17 155 17}}]
    lrange [split $text \n] 8 15
} -result {{  END A} {  OBS} {      LAYER mcon ;} {        RECT 0.145 3.995 0.315 4.165 ;} {        RECT 0.605 -0.085 0.775 0.085 ;} {  END} {END axtune_case} {END LIBRARY}}

test views-cuts-none "a cell without contacts keeps its LEF" -body {
    expr {[axtune::views::add_cuts [read_case without_obs.lef] axtune_case {}] eq [read_case without_obs.lef]}
} -result 1

test views-cuts-unended "a LEF whose macro does not end fails" -body {
    axtune::views::add_cuts [read_case unended.lef] axtune_case {{29 799 63 833}}
} -returnCodes error -result {views: the LEF of axtune_case does not end}

# LIBERTY TABLES

set templates [dict create delay_3x2 {kind delay index_1 3 index_2 2} energy_3 {kind energy index_1 3 index_2 0}]

# A braced result would fold the backslash continuations of the values,
# so the expected table is a case file.
test views-table-two-dimensions "a table of 3 transitions by 2 loads names its 3x2 template" -body {
    set lines [axtune::views::table_lines 4 cell_rise delay_3x2 $templates {{1e-10 2e-10} {3e-10 4e-10} {5e-10 6e-10}} \
        {1e-11 1e-10 1e-9} {1e-15 1e-14} 1e9]
    expr {"[join $lines \n]\n" eq [read_case table_3x2.lib]}
} -result 1

test views-table-one-dimension "a table without loads has one row and names its one-dimensional template" -body {
    join [axtune::views::table_lines 4 rise_power energy_3 $templates {{1e-12 2e-12 3e-12}} {1e-11 1e-10 1e-9} {} 1e12] \n
} -result {    rise_power (energy_3) {
        index_1("0.01, 0.1, 1");
        values("1, 2, 3");
    }}

test views-table-index-long "a table with one transition more than its template fails" -body {
    axtune::views::table_lines 4 cell_rise delay_3x2 $templates {{1 2} {3 4} {5 6} {7 8}} {1 2 3 4} {1 2} 1
} -returnCodes error -result {views: table cell_rise has 4 index_1 values where its template delay_3x2 has 3}

test views-table-index-short "a table with one load fewer than its template fails" -body {
    axtune::views::table_lines 4 cell_rise delay_3x2 $templates {{1} {3} {5}} {1 2 3} {1} 1
} -returnCodes error -result {views: table cell_rise has 1 index_2 values where its template delay_3x2 has 2}

test views-table-one-dimension-loads "a one-dimensional template refuses a table with loads" -body {
    axtune::views::table_lines 4 rise_power energy_3 $templates {{1 2} {3 4} {5 6}} {1 2 3} {1 2} 1
} -returnCodes error -result {views: table rise_power has 2 index_2 values where its template energy_3 has 0}

test views-table-unknown-template "a table that names a template the library lacks fails" -body {
    axtune::views::table_lines 4 cell_rise delay_3x3 $templates {{1 2 3} {4 5 6} {7 8 9}} {1 2 3} {1 2 3} 1
} -returnCodes error -result {views: table cell_rise names the template delay_3x3, which the library does not hold}

test views-table-short-row "values that do not fill the index fail" -body {
    axtune::views::table_lines 4 cell_rise delay_3x2 $templates {{1 2} {3 4} {5}} {1 2 3} {1 2} 1
} -returnCodes error -result {views: the values of table cell_rise do not fill its 3x2 index}

test views-template-two-dimensions "a delay template holds as many index values as its tables" -body {
    join [axtune::views::template_lines delay_3x2 [dict get $templates delay_3x2]] \n
} -result {    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }}

test views-template-one-dimension "a one-dimensional energy template has one variable and one index" -body {
    join [axtune::views::template_lines energy_3 [dict get $templates energy_3]] \n
} -result {    power_lut_template ("energy_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }}

# An arc's result as the characteriser gives it, its tables reduced to
# their indices.
proc arc_result {kind rise fall} {
    set tables [dict create]
    foreach side {rise fall} shape [list $rise $fall] {
        if {$shape ne ""} {
            lassign $shape transitions loads
            dict set tables $side [dict create transitions [lrepeat $transitions 1] loads [lrepeat $loads 1]]
        }
    }
    return [dict create result [dict create arc [dict create kind $kind] tables $tables]]
}

test views-templates-order "one template per shape, delay before energy, none of energy for a disable arc" -body {
    set first [dict create leakage {result {}} \
        arc_0 [arc_result combinational {7 5} {7 6}] arc_1 [arc_result three_state_disable {6 5} {6 5}]]
    set second [dict create arc_0 [arc_result combinational {7 5} {5 5}] arc_1 [arc_result three_state_enable {} {7 7}]]
    set names {}
    dict for {name template} [axtune::views::liberty_templates [list [list case_1 {} 1 $first] [list case_2 {} 1 $second]]] {
        lappend names "$name [dict get $template index_1]x[dict get $template index_2]"
    }
    set names
} -result {{delay_5x5 5x5} {delay_6x5 6x5} {delay_7x5 7x5} {delay_7x6 7x6} {delay_7x7 7x7} {energy_5x5 5x5} {energy_7x5 7x5} {energy_7x6 7x6} {energy_7x7 7x7}}

cleanupTests
