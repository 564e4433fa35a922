package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
source [file join $here synthesis.tcl]
set cases [file join $here cases synthesis]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# YOSYS STATISTICS

test synthesis-statistics-last "the last statistics of a log give the mapped cells" -body {
    set statistics [yosys_statistics [read_case mapped.log]]
    list [dict get $statistics cells] [dict keys [dict get $statistics types]] [dict get $statistics area]
} -result {8 {axtune_ebufn_2 sky130_fd_sc_hd__mux4_2} {}}

test synthesis-statistics-liberty "statistics with -liberty give each type's area and the chip area, 1000 and more written with an exponent" -body {
    set statistics [yosys_statistics [read_case liberty.log]]
    list [dict get $statistics cells] [dict get $statistics types] [dict get $statistics area]
} -result {64 {axtune_ebufn_2 {count 16 area 270.259} axtune_einvn_1 {count 16 area 150.144} axtune_mux2_1 {count 16 area 270.259} axtune_mux4_1 {count 16 area 630.605}} 1321.267200}

test synthesis-statistics-garbled "a cell line that is not a count and a type fails" -body {
    yosys_statistics [string map {"4   axtune_ebufn_2" "4   axtune ebufn_2"} [read_case mapped.log]]
} -returnCodes error -result {unparsed statistics line '        4   axtune ebufn_2'}

test synthesis-statistics-no-count "statistics without the cell count fail" -body {
    yosys_statistics [string map {"        8 cells\n" ""} [read_case mapped.log]]
} -returnCodes error -result {the last statistics have no cell count}

test synthesis-statistics-count-differs "a cell count other than the sum of the listed cells fails" -body {
    yosys_statistics [string map {"        8 cells\n" "        9 cells\n"} [read_case mapped.log]]
} -returnCodes error -result {the statistics count 9 cells but list 8}

test synthesis-statistics-cut "a log that ends inside the statistics fails" -body {
    set text [read_case mapped.log]
    yosys_statistics [string range $text 0 [expr {[string last "=== bus_mux4 ===" $text] + 15}]]
} -returnCodes error -result {the last statistics have no cell count}

test synthesis-statistics-none "a log without statistics fails" -body {
    yosys_statistics [string map {"Printing statistics." "Printing nothing."} [read_case mapped.log]]
} -returnCodes error -result {the yosys log has no statistics}

test synthesis-statistics-two-modules "statistics of two modules fail" -body {
    yosys_statistics [string map {"=== bus4_16 ===" "=== bus4_16 ===\n\n=== other ==="} [read_case liberty.log]]
} -returnCodes error -result {the last statistics cover 2 modules, not one}

test synthesis-yosys-missing "a missing yosys fails" -body {
    yosys_run stat no_such_yosys
} -returnCodes error -result {no_such_yosys is not on the PATH}

test synthesis-yosys-status "a program that exits with a status other than 0 fails" -body {
    yosys_run stat false
} -returnCodes error -result {false exited with status 1: }

# VIEWS

test synthesis-lef-area "a LEF macro's area is its SIZE width by height" -body {
    format %.4f [lef_area [file join $cases cell.lef]]
} -result 16.8912

test synthesis-lef-no-size "a LEF without SIZE fails" -body {
    lef_area [file join $cases no_size.lef]
} -returnCodes error -result {no_size.lef has no SIZE}

test synthesis-lef-missing "a missing LEF fails" -body {
    lef_area [file join $cases no_such.lef]
} -returnCodes error -match glob -result {no LEF *}

test synthesis-netlist-cells "the slice netlist counts 16 of each of its four cells" -body {
    netlist_cells [file join $root slices bus4_16 bus4_16.v]
} -result {axtune_mux4_1 16 axtune_ebufn_2 16 axtune_mux2_1 16 axtune_einvn_1 16}

test synthesis-liberty-cells "the cells of a Liberty file" -body {
    lsort [liberty_cells [file join $root tests cases characterise middle.lib]]
} -result case_1

test synthesis-liberty-missing "a missing Liberty fails" -body {
    liberty_cells [file join $cases no_such.lib]
} -returnCodes error -match glob -result {no Liberty *}

cleanupTests
