package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
foreach step {template netlist place def} {
    source [file join $root axtune $step.tcl]
}
set cases [file join $here cases def]
set pin_access_cases [file join $here cases pin_access]
set block_cases [file join $here cases block]
set lef_folder [file join $root lef]

# SCRATCH FOLDER
close [file tempfile scratch axtune_def]
file delete $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc lef_error {path} {
    if {![catch {axtune::def::read_lef $path} message]} {
        return "[file tail $path] was read without an error"
    }
    return [string map [list $path [file tail $path]] $message]
}

# LEF ABSTRACTS

test def-lef-read "a LEF gives the macro's name, class, size and li1 pin shapes" -body {
    set macro [axtune::def::read_lef [case pads.lef]]
    list [dict get $macro name] [dict get $macro class] [dict get $macro width] [dict get $macro height] \
        [dict keys [dict get $macro pins]] [dict get $macro pins SECOND] [dict get $macro pins METAL]
} -result {axtune_case_pads CORE 1.380 4.080 {ON_TRACK WIDE NARROW BETWEEN LOW SECOND METAL} {{0.800 0.300 1.100 0.600} {1.065 3.700 1.235 3.870}} {}}

test def-lef-missing "a missing LEF fails" -body {
    lef_error [case no_such_cell.lef]
} -result {def: no LEF no_such_cell.lef}

# The file stops in the line that ends the macro.
test def-lef-truncated "a LEF cut off before its macro ends fails" -body {
    lef_error [file join $pin_access_cases truncated.lef]
} -match glob -result {def: *truncated.lef*}

# The file stops after the first shape of pin P, and pin Q is lost.
test def-lef-truncated-pin "a LEF cut off inside a pin fails" -body {
    lef_error [case truncated_pin.lef]
} -match glob -result {def: *truncated_pin.lef*}

test def-lef-truncated-rect "a LEF cut off inside a shape fails" -body {
    lef_error [case truncated_rect.lef]
} -match glob -result {def: truncated_rect.lef: cannot read '*RECT 0.605 1.9'}

test def-lef-two-macros "a LEF of two macros fails" -body {
    lef_error [file join $pin_access_cases one_short_pin.lef]
} -result {def: one_short_pin.lef holds more than one macro}

test def-lef-site "a LEF of a site only fails" -body {
    lef_error [file join $root lef axtune_bit.lef]
} -result {def: axtune_bit.lef has no macro with a class and a size}

# ROUTED DEF

proc route_error {name} {
    set path [case $name]
    if {![catch {axtune::def::read_routes $path} message]} {
        return "$name was read without an error"
    }
    return [string map [list $path $name] $message]
}

proc merged_routes {name} {
    set routes [axtune::def::read_routes [case $name]]
    return [dict merge [dict get $routes nets] [dict get $routes special]]
}

proc rounded_totals {routes} {
    lassign [axtune::def::route_totals $routes] lengths vias
    return [list [dict map {layer length} $lengths {format %.2f $length}] $vias]
}

test def-routes-net "a routed net gives its wires and vias in um" -body {
    dict get [axtune::def::read_routes [case routes.def]] nets A
} -result {wires {{met3 0.46 1.7 1.61 1.7} {met2 1.61 1.36 1.61 1.7}} vias {{M2M3_PR 1.61 1.7} {M1M2_PR 1.61 1.36} {L1M1_PR_MR 1.61 1.36}}}

# The virtual point moves the path from 1.61 to 2.07 um with no wire.
test def-routes-virtual "a virtual point leaves a gap in the path" -body {
    dict get [axtune::def::read_routes [case virtual.def]] nets A wires
} -result {{met3 0.46 1.7 1.61 1.7} {met3 2.07 1.7 2.53 1.7}}

test def-routes-unrouted "a net without routing has no wires" -body {
    set routes [axtune::def::read_routes [case routes.def]]
    list [dict keys [dict get $routes nets]] [dict get $routes nets S]
} -result {{A S Z picked} {wires {} vias {}}}

# The extension of 70 at the pin end of Z is not part of the wire.
test def-routes-extension "an extension leaves the wire's end where it is" -body {
    dict get [axtune::def::read_routes [case routes.def]] nets Z wires
} -result {{met3 3.45 2.38 4.14 2.38} {met2 3.45 2.38 3.45 3.06}}

test def-routes-bend "a path of three points gives two wires" -body {
    dict get [axtune::def::read_routes [case routes.def]] nets picked wires
} -result {{met2 1.15 0.68 1.15 2.72} {met2 1.15 2.72 2.07 2.72}}

test def-routes-special "a special net's widths and stripe shapes are passed over" -body {
    set routes [axtune::def::read_routes [case routes.def]]
    list [dict keys [dict get $routes special]] [dict get $routes special S]
} -result {{S VGND} {wires {{met3 2.38 1.02 3.37 1.02} {met2 2.53 0.0 2.53 4.08}} vias {{M2M3_PR 2.53 1.02} {M2M3_PR 3.22 1.02} {M1M2_PR 3.22 1.03} {L1M1_PR 3.22 1.03}}}}

# The met3 runs from 0.46 to 1.61 in A and from 3.45 to 4.14 in Z, 1.15 +
# 0.69 = 1.84 um. The met2 runs from 1.36 to 1.70 in A, from 2.38 to 3.06 in
# Z, and in picked from 0.68 to 2.72 and then from 1.15 to 2.07, 0.34 + 0.68
# + 2.04 + 0.92 = 3.98 um. A and Z have 3 vias each and picked 2, 8 in all.
# The patch of A adds nothing.
test def-routes-totals "the wire length by layer and the vias of the nets" -body {
    rounded_totals [dict get [axtune::def::read_routes [case routes.def]] nets]
} -result {{met3 1.84 met2 3.98} 8}

# The met3 is the branch of S from 2.38 to 3.37, 0.99 um. The met2 is the
# trunk of S and the VGND stripe, 4.08 um each. S has 4 vias and VGND 2.
test def-routes-special-totals "the wire length by layer and the vias of the special nets" -body {
    rounded_totals [dict get [axtune::def::read_routes [case routes.def]] special]
} -result {{met3 0.99 met2 8.16} 6}

test def-routes-missing "a missing routed DEF fails" -body {
    route_error no_such_routes.def
} -result {def: no routed DEF no_such_routes.def}

test def-routes-no-nets "a routed DEF without a NETS section fails" -body {
    route_error no_nets.def
} -result {def: no_nets.def has no NETS section}

# The file stops inside the second point of Z, so END NETS is lost too.
test def-routes-truncated "a routed DEF cut off inside a net fails" -body {
    route_error truncated.def
} -result {def: truncated.def has no NETS section}

# routes.def with its END SPECIALNETS line taken out.
test def-routes-unended-special "a SPECIALNETS section without its END fails" -body {
    route_error unended_special.def
} -result {def: unended_special.def has a SPECIALNETS section without END SPECIALNETS}

test def-routes-garbled-point "a point with a word for y fails" -body {
    route_error garbled_point.def
} -result {def: garbled_point.def: net A has a point '1610 abc'}

test def-routes-unknown-token "a number after a point fails" -body {
    route_error unknown_token.def
} -result {def: unknown_token.def: net A has '0', which is not read}

test def-routes-garbled-extension "a point with a word for its extension fails" -body {
    route_error garbled_extension.def
} -match glob -result {def: garbled_extension.def: net A *}

# Boundary at 2.76 um. Bit 0 has P ending on it at y 1.02 and Q across it at
# 3.06, and R stops 5 nm short at 1.70. In bit 1, T and U meet on the
# boundary on the one track at 7.14, and V is met2.
test def-tracks-across "met3 tracks across a boundary, per bit" -body {
    axtune::def::tracks_across [dict get [axtune::def::read_routes [case tracks.def]] nets] 2.76 2
} -result {2 1}

# The trunk of S0 is at 2.53 um. Its stub in bit 1 starts at 3.07, and the
# met3 of A in bit 1 crosses the trunk but is another net.
test def-branches "the bits where a trunk net has met3 over its trunk" -body {
    set routes [merged_routes branches.def]
    list [axtune::def::branches $routes S0 2.53 3] [axtune::def::branches $routes A 2.53 3] \
        [axtune::def::branches $routes S1 2.53 3]
} -result {{0 2} 1 {}}

# BLOCK DEF

# The slices of a block case placed side by side as the block command
# places them, from the committed LEF, and the LEF abstracts of their cells.
proc placed_block {name} {
    global root block_cases lef_folder
    set block [axtune::place::read_block [file join $block_cases $name] $root]
    set x 0.0
    set placed {}
    set macros [dict create]
    foreach slice [dict get $block slices] {
        set slice_macros [axtune::def::read_macros $slice $lef_folder]
        lassign [axtune::place::bit_nets $slice] cells left right
        set row [axtune::place::row $slice [dict get [axtune::place::order $cells $left $right] order] $slice_macros]
        lappend placed [dict create slice $slice row $row trunks [axtune::place::trunks $slice $row $slice_macros] \
            x $x prefix [axtune::def::prefix $slice]]
        set x [expr {$x + [axtune::place::row_width $row $slice_macros]}]
        set macros [dict merge $macros $slice_macros]
    }
    return [list $placed $macros]
}

# Writes a DEF of placed slices into the scratch folder and returns its
# lines.
proc written {placed macros} {
    global scratch
    set path [file join $scratch block[incr ::block_count].def]
    axtune::def::write_def block $placed $macros $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# The lines of one section of a DEF.
proc section {lines name} {
    set first [lsearch -regexp $lines "^$name \[0-9\]+ ;\$"]
    set last [lsearch -exact $lines "END $name"]
    if {$first < 0 || $last < $first} {
        error "no section $name"
    }
    return [lrange $lines $first+1 $last-1]
}

# The first line of a DEF that starts with the given words, as its words.
proc statement {lines start} {
    set count [llength [split $start]]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 $count-1] eq [split $start]} {
            return $words
        }
    }
    error "no line starts with '$start'"
}

# The pair puts right beside left, at the width of left's row.
proc pair_edge {placed} {
    return [expr {round([dict get [lindex $placed 1] x] * 1000)}]
}

test def-block-rows "each slice keeps its rows, named after it and moved to its x" -body {
    lassign [placed_block pair.tcl] placed macros
    set lines [written $placed $macros]
    set edge [pair_edge $placed]
    set rows [lmap line [lsearch -all -inline -glob $lines {ROW *}] {lrange $line 1 5}]
    list [expr {$edge > 0}] [string map [list $edge EDGE] $rows]
} -result {1 {{left_bit0 axtune_bit 0 0 N} {left_bit1 axtune_bit 0 4080 FS} {right_bit0 axtune_bit EDGE 0 N} {right_bit1 axtune_bit EDGE 4080 FS}}}

test def-block-components "instance names take the slice's name, and the second slice moves by the first's width" -body {
    lassign [placed_block pair.tcl] placed macros
    set lines [written $placed $macros]
    set edge [pair_edge $placed]
    set components [section $lines COMPONENTS]
    list [join [lrange [statement $components "- left_bit1_tap0"] 2 7]] \
        [string map [list $edge EDGE] [join [lrange [statement $components "- right_bit1_tap0"] 2 7]]] \
        [lmap line [lsearch -all -inline -glob $components {- *}] {lindex $line 1}]
} -result {{axtune_tap_1 + FIXED ( 0 4080} {axtune_tap_1 + FIXED ( EDGE 4080} {left_bit0_tap0 left_bit0_buffer left_bit0_inverter left_bit0_tap1 left_bit1_tap0 left_bit1_buffer left_bit1_inverter left_bit1_tap1 right_bit0_tap0 right_bit0_mux2 right_bit0_tap1 right_bit1_tap0 right_bit1_mux2 right_bit1_tap1}}

# The pins of right sit at its own ends and its trunk moves with it.
test def-block-pins "each slice's pins stay at its own ends" -body {
    lassign [placed_block pair.tcl] placed macros
    set lines [written $placed $macros]
    set edge [pair_edge $placed]
    set right [lindex $placed 1]
    set trunk [expr {$edge + round([lindex [dict get $right trunks F] 2] * 1000)}]
    set pins {}
    foreach pin {A[0] Z[0] B[0] F} {
        set words [statement [section $lines PINS] "- $pin"]
        set at [lsearch -exact $words FIXED]
        lappend pins $pin [lindex $words $at+2]
    }
    string map [list [expr {$edge - 400}] EDGE-400 [expr {$edge + 400}] EDGE+400 $trunk TRUNK] [join $pins]
} -result {A[0] 400 Z[0] EDGE-400 B[0] EDGE+400 F TRUNK}

test def-block-nets "inner nets take the slice's name and ports keep theirs" -body {
    lassign [placed_block pair.tcl] placed macros
    set lines [written $placed $macros]
    set nets [section $lines NETS]
    list [join [lrange [statement $nets "- left_driven\[1\]"] 2 end]] [join [lrange [statement $nets "- A\[1\]"] 2 end]] \
        [join [lrange [statement $nets "- F"] 2 end]]
} -result {{( left_bit1_buffer Z ) ( left_bit1_inverter A ) + USE SIGNAL ;} {( PIN A[1] ) ( left_bit1_buffer A ) + USE SIGNAL ;} {( PIN F ) ( right_bit0_mux2 S ) ( right_bit1_mux2 S ) + USE SIGNAL ;}}

test def-block-net-names "the nets are those of the two bits and the one-wire ports" -body {
    lassign [placed_block pair.tcl] placed macros
    set nets [section [written $placed $macros] NETS]
    lmap line [lsearch -all -inline -glob $nets {- *}] {lindex $line 1}
} -result {{A[0]} {A[1]} E {Z[0]} {Z[1]} {left_driven[0]} {left_driven[1]} {B[0]} {B[1]} {C[0]} {C[1]} F {Y[0]} {Y[1]}}

test def-block-pin-names "the pins are those of the two bits and the one-wire ports" -body {
    lassign [placed_block pair.tcl] placed macros
    set pins [section [written $placed $macros] PINS]
    lmap line [lsearch -all -inline -glob $pins {- *}] {lindex $line 1}
} -result {{A[0]} {A[1]} E {Z[0]} {Z[1]} {B[0]} {B[1]} {C[0]} {C[1]} F {Y[0]} {Y[1]}}

test def-block-die "the die holds both slices" -body {
    lassign [placed_block pair.tcl] placed macros
    set lines [written $placed $macros]
    set right [lindex $placed 1]
    set width [expr {round(([dict get $right x] + [axtune::place::row_width [dict get $right row] $macros]) * 1000)}]
    string map [list $width WIDTH] [join [statement $lines DIEAREA]]
} -result {DIEAREA ( 0 0 ) ( WIDTH 8160 ) ;}

test def-slice-nets "a slice's nets in the DEF of a die" -body {
    lassign [placed_block pair.tcl] placed macros
    axtune::def::slice_nets [dict get [lindex $placed 0] slice] left_
} -result {{A[0]} {A[1]} E {Z[0]} {Z[1]} {left_driven[0]} {left_driven[1]}}

# One slice twice without a prefix gives its rows twice. With prefixes the
# rows, instances and inner nets differ, and the ports still clash.
test def-block-same-rows "two slices that give one row name fail" -body {
    lassign [placed_block pair.tcl] placed macros
    set left [dict replace [lindex $placed 0] prefix ""]
    catch {written [list $left [dict replace $left x 10.0]] $macros} message
    set message
} -result {def: two slices give the row bit0}

test def-block-same-ports "two slices that give one pin name fail" -body {
    lassign [placed_block pair.tcl] placed macros
    set left [lindex $placed 0]
    catch {written [list $left [dict replace $left x 10.0 prefix again_]] $macros} message
    set message
} -result {def: two slices give the pin A[0]}

file delete -force $scratch
cleanupTests
