package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root tests synthesis.tcl]
set cases [file join $root tests cases synthesis]
set corners {tt_025C_1v80 ss_100C_1v60}

proc built {args} {
    global root
    set path [file join $root build {*}$args]
    if {![file isfile $path]} {
        error "no [file join build {*}$args]; run make cells characterise first"
    }
    return $path
}

proc kit_liberty {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    if {![file isfile $path]} {
        error "no kit Liberty $path"
    }
    return $path
}

# MAPPING
# The bus multiplexer is mapped with the kit's Liberty and ours of one
# corner, as a new user would. ABC stops on an assertion when two files
# hold the same cells, so each of our corners has a run of its own. Yosys
# drops a three-state output unless tribuf runs after proc, and abc leaves
# three-state buffers alone, so a map of our own puts them on
# axtune_ebufn_2.

foreach corner $corners {
    test built-synthesis-bus-mux-$corner "yosys and abc map a three-state bus multiplexer with the kit's and our $corner Liberty" -body {
        set libraries [list [kit_liberty $corner] [built lib axtune__$corner.lib]]
        set script {}
        foreach library $libraries {
            lappend script "read_liberty -lib $library"
        }
        lappend script "read_verilog [file join $cases bus_mux4.v]" proc tribuf "synth -top bus_mux4" \
            "techmap -map [file join $cases three_state_map.v]" techmap opt \
            "abc [join [lmap library $libraries {string cat "-liberty " $library}]]" opt_clean stat
        set statistics [yosys_statistics [yosys_run [join $script {; }]]]
        set known {}
        foreach library $libraries {
            lappend known {*}[liberty_cells $library]
        }
        set problems {}
        set listed {}
        dict for {type fields} [dict get $statistics types] {
            if {$type ni $known} {
                lappend problems "$type is no cell of the Liberty files"
            }
            lappend listed "[dict get $fields count] $type"
        }
        if {"axtune_ebufn_2" ni [dict keys [dict get $statistics types]]} {
            lappend problems "the three-state buffers are not on axtune_ebufn_2"
        }
        puts "note: bus_mux4 at $corner mapped to [dict get $statistics cells] cells: [join $listed {, }]"
        set problems
    } -result {}
}

# SLICE AREA
# Yosys reads the area of our cells from the typical Liberty. It must be
# the LEF's, width by height, summed over the slice's instances. Yosys
# prints a type's area in 7 characters, from 1000 on as 1.32E+03, so that
# area is held within half a percent, and the chip area, printed to 6
# decimals, within 0.001 um2.

test built-synthesis-slice-area "the bus4_16 area from stat -liberty is the sum of the LEF areas" -body {
    set liberty [built lib axtune__tt_025C_1v80.lib]
    set netlist [file join $root slices bus4_16 bus4_16.v]
    set counts [netlist_cells $netlist]
    set statistics [yosys_statistics [yosys_run [join [list "read_liberty -lib $liberty" "read_verilog $netlist" \
        "hierarchy -check -top bus4_16" "stat -liberty $liberty"] {; }]]]
    set problems {}
    set expected 0.0
    set types [dict get $statistics types]
    foreach cell [lsort [dict keys $counts]] {
        set count [dict get $counts $cell]
        set cell_area [expr {$count * [lef_area [built lef $cell.lef]]}]
        set expected [expr {$expected + $cell_area}]
        if {![dict exists $types $cell]} {
            lappend problems "the statistics lack $cell"
            continue
        }
        set reported [dict get $types $cell]
        if {[dict get $reported count] != $count} {
            lappend problems "$cell: [dict get $reported count] in the statistics, $count in the netlist"
        }
        if {[dict get $reported area] eq "" || abs([dict get $reported area] - $cell_area) > max(0.001, 0.005 * $cell_area)} {
            lappend problems "$cell: area '[dict get $reported area]' in the statistics, [format %.4f $cell_area] from the LEF"
        }
        puts "note: bus4_16 $count $cell, [dict get $reported area] um2 from stat -liberty, [format %.4f $cell_area] um2 from the LEF"
    }
    if {[dict size $types] != [dict size $counts]} {
        lappend problems "the statistics list [join [dict keys $types] {, }]"
    }
    set area [dict get $statistics area]
    if {$area eq "" || abs($area - $expected) > 0.001} {
        lappend problems "chip area '$area', LEF sum [format %.4f $expected]"
    }
    puts "note: bus4_16 area [dict get $statistics cells] cells, $area um2 from stat -liberty, [format %.4f $expected] um2 from the LEF"
    set problems
} -result {}

cleanupTests
