package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
foreach step {template netlist place} {
    source [file join $root axtune $step.tcl]
}
source [file join $here report_runs.tcl]
set cases [file join $here cases place]
set pin_access_cases [file join $here cases pin_access]
set lef_folder [file join $root lef]

# SCRATCH FOLDER
close [file tempfile scratch axtune_place]
file delete $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc gap_counts {placement} {
    return [lmap gap [dict get $placement gaps] {llength [lindex $gap 2]}]
}

# Each gap as its two cells and its nets in sorted order.
proc gap_nets {placement} {
    return [lmap gap [dict get $placement gaps] {
        lassign $gap before after nets
        list $before $after [lsort $nets]
    }]
}

proc row_positions {row} {
    return [lmap item $row {
        lassign $item component master x
        list $component [format %.2f $x]
    }]
}

# The error of reading a slice case, with the case's path cut to its name.
proc slice_error {name} {
    global root
    set path [case $name]
    if {![catch {axtune::place::read_slice $path $root} message]} {
        return "$name was read without an error"
    }
    return [string map [list $path $name] $message]
}

proc lef_error {path} {
    if {![catch {axtune::place::read_lef $path} message]} {
        return "[file tail $path] was read without an error"
    }
    return [string map [list $path [file tail $path]] $message]
}

# A missing LEF is an error, so that the command tests fail rather than skip.
proc require_lef {masters} {
    global lef_folder
    foreach master $masters {
        if {![file isfile [file join $lef_folder $master.lef]]} {
            error "lef/$master.lef does not exist"
        }
    }
}

# Every file and folder under a folder, hidden ones too, as relative paths.
proc contents {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types {f d} * .*] {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        lappend found $name
        if {[file isdirectory $path]} {
            foreach inner [contents $path] {
                lappend found [file join $name $inner]
            }
        }
    }
    return [lsort $found]
}

# Runs the slice command into a new empty folder and returns its exit status,
# what it printed and what it left in the folder.
proc run_slice {description {lefs ""}} {
    global root lef_folder scratch
    if {$lefs eq ""} {
        set lefs $lef_folder
    }
    set out [file join $scratch run[incr ::run_count]]
    file mkdir $out
    set command [list [info nameofexecutable] [file join $root axtune axtune.tcl] slice $description $lefs $out]
    set code [catch {exec {*}$command 2>@1} output options]
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "the slice command did not run: $output"
        }
        set status [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [contents $out]]
}

set bus_masters {axtune_tap_1 axtune_mux4_1 axtune_ebufn_2 axtune_mux2_1 axtune_einvn_1}

# GROWTH FROM BOTH ENDS

# source 1 open, then driver 1 open on the right, then upper and lower tie at
# 2 open and 0 finished, so upper goes left. Gaps 1 1 2 1 1. Growth from the
# left alone would put driver beside source and carry z over three gaps.
test place-order-both-ends "left and right growth pick different cells" -body {
    set placement [axtune::place::order {
        {driver {b z}} {upper {b c}} {source {a b}} {lower {b c}}
    } {a} {z}]
    list [dict get $placement order] [dict get $placement steps] \
        [gap_counts $placement] [dict get $placement tracks]
} -result {{source upper lower driver} {{left source 1 1} {right driver 1 1} {left upper 2 0} {right lower 2 2}} {1 1 2 1 1} 2}

test place-order-both-ends-listed "the listed order of the same row is worse" -body {
    set listed [axtune::place::listed {
        {driver {b z}} {upper {b c}} {source {a b}} {lower {b c}}
    } {a} {z}]
    list [dict get $listed order] [gap_counts $listed] [dict get $listed tracks] [dict get $listed steps]
} -result {{driver upper source lower} {1 3 4 3 1} 4 {}}

# TIES

# P and Q tie at 2 open, and P finishes none where Q finishes z. Then S and
# T tie at 3 open, and S finishes none where T finishes a. Gaps 1 2 3 1 1.
test place-order-tie-finished "fewer finished nets win with the winner listed first" -body {
    set placement [axtune::place::order {{P {a b}} {Q {a z}} {S {b c}} {T {a b c}}} {a} {z}]
    list [dict get $placement order] [dict get $placement steps] [gap_counts $placement]
} -result {{P S T Q} {{left P 2 0} {right Q 1 1} {left S 3 0} {right T 3 3}} {1 2 3 1 1}}

test place-order-tie-finished-reversed "fewer finished nets win with the winner listed second" -body {
    set placement [axtune::place::order {{T {a b c}} {S {b c}} {Q {a z}} {P {a b}}} {a} {z}]
    list [dict get $placement order] [dict get $placement steps] [gap_counts $placement]
} -result {{P S T Q} {{left P 2 0} {right Q 1 1} {left S 3 0} {right T 3 3}} {1 2 3 1 1}}

# X and Y are the same, each 2 open and 0 finished on the left.
test place-order-full-tie "a full tie goes to the cell listed first" -body {
    set first [axtune::place::order {{X {a z}} {Y {a z}}} {a} {z}]
    set second [axtune::place::order {{Y {a z}} {X {a z}}} {a} {z}]
    list [dict get $first order] [dict get $first steps] [dict get $second order] [dict get $second steps]
} -result {{X Y} {{left X 2 0} {right Y 2 2}} {Y X} {{left Y 2 0} {right X 2 2}}}

test place-order-one-cell "a single cell goes on the left" -body {
    set placement [axtune::place::order {{only {a z}}} {a} {z}]
    list [dict get $placement order] [dict get $placement steps] [gap_counts $placement]
} -result {only {{left only 1 2}} {1 1}}

# GAPS

# f runs from the left end to the right end, so every gap carries it. In the
# order A B each gap holds one more net, 2 2 2. In B A the middle gap holds
# all four, 2 4 2.
test place-gaps-through-net "a net between the two ends crosses every gap" -body {
    set cells {{A {a m}} {B {m z}}}
    list [gap_nets [axtune::place::listed $cells {a f} {f z}]] \
        [gap_counts [axtune::place::listed [lreverse $cells] {a f} {f z}]]
} -result {{{{left end} A {a f}} {A B {f m}} {B {right end} {f z}}} {2 4 2}}

test place-gaps-given-order "gaps of an order given by hand" -body {
    set cells {{A {a m}} {B {m z}}}
    set members [axtune::place::members $cells {a f} {f z}]
    set gaps [axtune::place::gaps {B A} $members]
    list [lmap gap $gaps {lrange $gap 0 1}] [axtune::place::tracks $gaps]
} -result {{{{left end} B} {B A} {A {right end}}} 4}

test place-gaps-placement "the placement puts A before B" -body {
    set placement [axtune::place::order {{B {m z}} {A {a m}}} {a f} {f z}]
    list [dict get $placement order] [gap_counts $placement] [dict get $placement tracks]
} -result {{A B} {2 2 2} 2}

# MET3 TRACKS

# The gap between A and B holds n1 to n7, 7 nets; the end gaps hold 1.
test place-tracks-seven "a gap of 7 met3 tracks is refused, naming its cells" -body {
    set placement [axtune::place::order {
        {A {a n1 n2 n3 n4 n5 n6 n7}} {B {n1 n2 n3 n4 n5 n6 n7 z}}
    } {a} {z}]
    list [gap_counts $placement] [catch {axtune::place::check_tracks $placement} message] $message
} -result {{1 7 1} 1 {place: the gap between A and B needs 7 met3 tracks (n1, n2, n3, n4, n5, n6, n7), and a bit has 6}}

test place-tracks-six "a gap of 6 met3 tracks passes" -body {
    set placement [axtune::place::order {
        {A {a n1 n2 n3 n4 n5 n6}} {B {n1 n2 n3 n4 n5 n6 z}}
    } {a} {z}]
    list [gap_counts $placement] [axtune::place::check_tracks $placement]
} -result {{1 6 1} {}}

# The end gap holds a1 to a7, the next m and the last none.
test place-tracks-end-gap "an end gap over the limit names the end" -body {
    set placement [axtune::place::listed {{A {a1 a2 a3 a4 a5 a6 a7 m}} {B {m}}} {a1 a2 a3 a4 a5 a6 a7} {}]
    list [gap_counts $placement] [catch {axtune::place::check_tracks $placement} message] \
        [string match {place: the gap between left end and A needs 7 met3 tracks *} $message]
} -result {{7 1 0} 1 1}

# TAPS

set tap_slice {tap tap instances {A {cell ten} B {cell middle} C {cell ten}}}

# Taps 0.46 wide and three cells of 10 um. The middle of B is at 15.46, 15.00
# from the right edge of the left tap (0.46) and from the right tap (30.46).
test place-row-within-reach "a row within reach of its end taps gets no inner tap" -body {
    row_positions [axtune::place::row $tap_slice {A B C} {tap {width 0.46} ten {width 10.0} middle {width 10.0}}]
} -result {{tap0 0.00} {A 0.46} {B 10.46} {C 20.46} {tap1 30.46}}

# B of 10.02 um has its middle at 15.47, 15.01 from both taps, so a tap goes
# before B.
test place-row-past-reach "a point 15.01 um from both taps adds a tap" -body {
    row_positions [axtune::place::row $tap_slice {A B C} {tap {width 0.46} ten {width 10.0} middle {width 10.02}}]
} -result {{tap0 0.00} {A 0.46} {tap1 10.46} {B 10.92} {C 20.94} {tap2 30.94}}

test place-row-thirty "a cell of 30 um between two taps needs no inner tap" -body {
    row_positions [axtune::place::row {tap tap instances {A {cell wide}}} {A} {tap {width 0.46} wide {width 30.0}}]
} -result {{tap0 0.00} {A 0.46} {tap1 30.46}}

test place-row-too-wide "a cell wider than 30 um is refused" -body {
    axtune::place::row {tap tap instances {A {cell wide}}} {A} {tap {width 0.46} wide {width 30.01}}
} -returnCodes error -result {place: A has a point at 15.00 um in it that no tap reaches within the tap distance of 15.0 um}

# Two cells of 20 um. A tap between them leaves every point of both within
# 15 um of a tap (A from 0.46 to 20.46, B from 20.92 to 40.92).
test place-row-two-wide "a tap goes between two cells of 20 um" -body {
    row_positions [axtune::place::row {tap tap instances {A {cell wide} B {cell wide}}} {A B} \
        {tap {width 0.46} wide {width 20.0}}]
} -result {{tap0 0.00} {A 0.46} {tap1 20.46} {B 20.92} {tap2 40.92}}

# SLICE DESCRIPTION

test place-slice-bus4-16 "the bus4_16 description reads" -body {
    set slice [axtune::place::read_slice [file join $root slices bus4_16 slice.tcl] $root]
    list [dict get $slice name] [dict get $slice bits] [dict get $slice tap] \
        [dict keys [dict get $slice instances]] [axtune::place::bit_nets $slice]
} -result {bus4_16 16 axtune_tap_1 {mux4 buffer mux2 inverter} {{{mux4 {A0 A1 A2 A3 S0 S1 selected}} {buffer {OE_N Z selected}} {mux2 {A0 A1 S0 picked}} {inverter {OE_N W picked}}} {A0 A1 A2 A3} {Z W}}}

# mux4 4 open (A2, A3, S1 finished), inverter 3 open ties buffer and finishes
# 1 to its 2, mux2 2 open, buffer 2 open. Gaps 4 4 2 3 2, and 4 4 5 3 2 as
# listed with buffer before mux2.
test place-slice-bus4-16-order "the bus4_16 placement" -body {
    set slice [axtune::place::read_slice [file join $root slices bus4_16 slice.tcl] $root]
    lassign [axtune::place::bit_nets $slice] cells left right
    set placement [axtune::place::order $cells $left $right]
    set listed [axtune::place::listed $cells $left $right]
    list [dict get $placement order] [dict get $placement steps] [gap_counts $placement] \
        [dict get $placement tracks] [gap_counts $listed] [dict get $listed tracks] \
        [axtune::place::check_tracks $placement]
} -result {{mux4 mux2 buffer inverter} {{left mux4 4 3} {right inverter 3 1} {left mux2 2 4} {right buffer 2 3}} {4 4 2 3 2} 4 {4 4 5 3 2} 5 {}}

test place-slice-missing "a missing description fails" -body {
    slice_error no_such_slice.tcl
} -result {slice: no file no_such_slice.tcl}

test place-slice-not-tcl "a description that is not Tcl fails" -body {
    slice_error not_tcl.tcl
} -result {slice: not_tcl.tcl: missing close-brace}

test place-slice-missing-key "a description without instances fails" -body {
    slice_error no_instances.tcl
} -result {slice: no_instances.tcl does not set instances}

test place-slice-two-drivers "a net with two drivers fails" -body {
    slice_error two_drivers.tcl
} -result {slice: two_drivers.tcl: net picked has 2 drivers (mux2/X, spare/X)}

test place-slice-unconnected-pin "an unconnected cell pin fails" -body {
    slice_error unconnected_pin.tcl
} -result {slice: unconnected_pin.tcl: instance mux2 leaves pin S unconnected}

test place-slice-bus-width "a bus of another width than bits fails" -body {
    slice_error bus_width.tcl
} -result {slice: bus_width.tcl: port A2 is 8 wide, not the slice's 16 bits}

test place-slice-track-outside "a track past 5 fails" -body {
    slice_error track_outside.tcl
} -result {slice: track_outside.tcl: port A3 has track '6', and a bit has met3 tracks 0 to 5}

test place-slice-shared-track "two ports on one track at one end fail" -body {
    slice_error shared_track.tcl
} -result {slice: shared_track.tcl: ports A2 and A3 share met3 track 3 at the left end}

# Track 01 is track 1 to the DEF writer, where A0 already is.
test place-slice-shared-track-zero "a track written 01 is refused, so it cannot share track 1" -body {
    slice_error shared_track_zero.tcl
} -result {slice: shared_track_zero.tcl: port A3 has track '01', and a bit has met3 tracks 0 to 5}

test place-slice-no-cell "a cell that does not exist fails" -body {
    slice_error no_cell.tcl
} -result {slice: no_cell.tcl: cell nokit_mux2_1 does not exist (no cells/nokit_mux2_1/cell.tcl)}

# SLICE COMMAND

test place-command-bus4-16 "a good run writes the netlist, both DEF files and the report" -body {
    require_lef $bus_masters
    lassign [run_slice [file join $root slices bus4_16 slice.tcl]] status output files
    list $status [lindex [split $output \n] 0] $files
} -result {0 {placed order: mux4, mux2, buffer, inverter} {bus4_16.def bus4_16.place bus4_16.v listed listed/bus4_16.def}}

test place-command-bad-description "a run on a bad description writes nothing" -body {
    require_lef $bus_masters
    lassign [run_slice [case two_drivers.tcl]] status output files
    list [expr {$status != 0}] [string match "axtune: slice: *two_drivers.tcl: net picked has 2 drivers*" $output] $files
} -result {1 1 {}}

test place-command-missing-cell "a run on a cell that does not exist writes nothing" -body {
    require_lef $bus_masters
    lassign [run_slice [case no_cell.tcl]] status output files
    list [expr {$status != 0}] $files
} -result {1 {}}

# The placed row reads, and the listed row fails on the trunks of P and Q,
# so the failure comes after the placed DEF could have been written. The
# case keeps the LEF of mux2_1 at its starting sizes, where A0 and A1 share
# the x of their first mcon. The sized cell has no such pair of pins.
test place-command-late-failure "a run that fails on the listed row writes nothing" -body {
    lassign [run_slice [case late_failure.tcl] [case late_failure_lef]] status output files
    list [expr {$status != 0}] $output $files
} -result {1 {axtune: place: the trunks of P and Q share the met2 track at 1.610 um} {}}

# LEF ABSTRACTS

test place-lef-read "a LEF gives the macro's name, class, size and li1 pin shapes" -body {
    set macro [axtune::place::read_lef [case pads.lef]]
    list [dict get $macro name] [dict get $macro class] [dict get $macro width] [dict get $macro height] \
        [dict keys [dict get $macro pins]] [dict get $macro pins SECOND] [dict get $macro pins METAL]
} -result {axtune_case_pads CORE 1.380 4.080 {ON_TRACK WIDE NARROW BETWEEN LOW SECOND METAL} {{0.800 0.300 1.100 0.600} {1.065 3.700 1.235 3.870}} {}}

test place-lef-missing "a missing LEF fails" -body {
    lef_error [case no_such_cell.lef]
} -result {place: no LEF no_such_cell.lef}

# The file stops in the line that ends the macro.
test place-lef-truncated "a LEF cut off before its macro ends fails" -body {
    lef_error [file join $pin_access_cases truncated.lef]
} -match glob -result {place: *truncated.lef*}

# The file stops after the first shape of pin P, and pin Q is lost.
test place-lef-truncated-pin "a LEF cut off inside a pin fails" -body {
    lef_error [case truncated_pin.lef]
} -match glob -result {place: *truncated_pin.lef*}

test place-lef-truncated-rect "a LEF cut off inside a shape fails" -body {
    lef_error [case truncated_rect.lef]
} -match glob -result {place: truncated_rect.lef: cannot read '*RECT 0.605 1.9'}

test place-lef-two-macros "a LEF of two macros fails" -body {
    lef_error [file join $pin_access_cases one_short_pin.lef]
} -result {place: one_short_pin.lef holds more than one macro}

test place-lef-site "a LEF of a site only fails" -body {
    lef_error [file join $root lef axtune_bit.lef]
} -result {place: axtune_bit.lef has no macro with a class and a size}

# PIN TRACKS

# Bus tracks are at 0.23 + 0.46 k and an mcon reaches 0.085 either side.
test place-pin-exact "li1 of exactly one mcon on track 0.69 holds it" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [file join $pin_access_cases mcon_pad.lef]] P
} -result 0.690

test place-pin-short "li1 one grid step short of an mcon in y holds none" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [file join $pin_access_cases short_pad.lef]] P
} -returnCodes error -result {place: pin P of axtune_case_short holds no mcon on a bus track}

# From 0.100 to 1.300: mcons at 0.23 (0.145 to 0.315), 0.69 and 1.15 (to
# 1.235). The one at 1.61 would reach 1.695.
test place-pin-wide "wide li1 holds every track that fits" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] WIDE
} -result {0.230 0.690 1.150}

test place-pin-on-track "li1 centred on a track holds it" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] ON_TRACK
} -result 0.690

# From 0.610 to 0.775: the mcon at 0.69 would start at 0.605.
test place-pin-narrow "li1 0.005 um narrower than an mcon holds none" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] NARROW
} -returnCodes error -result {place: pin NARROW of axtune_case_pads holds no mcon on a bus track}

# From 0.800 to 1.100: 0.69 would start at 0.605 and 1.15 end at 1.235.
test place-pin-between "li1 wide enough but between tracks holds none" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] BETWEEN
} -returnCodes error -result {place: pin BETWEEN of axtune_case_pads holds no mcon on a bus track}

test place-pin-low "li1 0.165 um high holds none" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] LOW
} -returnCodes error -result {place: pin LOW of axtune_case_pads holds no mcon on a bus track}

test place-pin-second-shape "a pin's second shape can hold the mcon" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] SECOND
} -result 1.150

test place-pin-metal-only "a pin without li1 holds none" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] METAL
} -returnCodes error -result {place: pin METAL of axtune_case_pads holds no mcon on a bus track}

test place-pin-unknown "a pin that the LEF lacks fails" -body {
    axtune::place::pin_tracks [axtune::place::read_lef [case pads.lef]] OBSTRUCTION
} -returnCodes error -result {place: axtune_case_pads has no pin OBSTRUCTION in its LEF}

# ROUTED SLICE

proc route_error {name} {
    set path [case $name]
    if {![catch {axtune::place::read_routes $path} message]} {
        return "$name was read without an error"
    }
    return [string map [list $path $name] $message]
}

proc merged_routes {name} {
    set routes [axtune::place::read_routes [case $name]]
    return [dict merge [dict get $routes nets] [dict get $routes special]]
}

proc rounded_totals {routes} {
    lassign [axtune::place::route_totals $routes] lengths vias
    return [list [dict map {layer length} $lengths {format %.2f $length}] $vias]
}

# Fills a run with routes.def and the given router log and route time from
# the cases, leaving out the file whose case is "".
proc hand_run {run log time} {
    file copy [case routes.def] [file join $run bus4_16.routed.def]
    if {$log ne ""} {
        file copy [case $log] [file join $run openroad.log]
    }
    if {$time ne ""} {
        file copy [case $time] [file join $run route.time]
    }
}

test place-routes-net "a routed net gives its wires and vias in um" -body {
    dict get [axtune::place::read_routes [case routes.def]] nets A
} -result {wires {{met3 0.46 1.7 1.61 1.7} {met2 1.61 1.36 1.61 1.7}} vias {{M2M3_PR 1.61 1.7} {M1M2_PR 1.61 1.36} {L1M1_PR_MR 1.61 1.36}}}

# The virtual point moves the path from 1.61 to 2.07 um with no wire.
test place-routes-virtual "a virtual point leaves a gap in the path" -body {
    dict get [axtune::place::read_routes [case virtual.def]] nets A wires
} -result {{met3 0.46 1.7 1.61 1.7} {met3 2.07 1.7 2.53 1.7}}

test place-routes-unrouted "a net without routing has no wires" -body {
    set routes [axtune::place::read_routes [case routes.def]]
    list [dict keys [dict get $routes nets]] [dict get $routes nets S]
} -result {{A S Z picked} {wires {} vias {}}}

# The extension of 70 at the pin end of Z is not part of the wire.
test place-routes-extension "an extension leaves the wire's end where it is" -body {
    dict get [axtune::place::read_routes [case routes.def]] nets Z wires
} -result {{met3 3.45 2.38 4.14 2.38} {met2 3.45 2.38 3.45 3.06}}

test place-routes-bend "a path of three points gives two wires" -body {
    dict get [axtune::place::read_routes [case routes.def]] nets picked wires
} -result {{met2 1.15 0.68 1.15 2.72} {met2 1.15 2.72 2.07 2.72}}

test place-routes-special "a special net's widths and stripe shapes are passed over" -body {
    set routes [axtune::place::read_routes [case routes.def]]
    list [dict keys [dict get $routes special]] [dict get $routes special S]
} -result {{S VGND} {wires {{met3 2.38 1.02 3.37 1.02} {met2 2.53 0.0 2.53 4.08}} vias {{M2M3_PR 2.53 1.02} {M2M3_PR 3.22 1.02} {M1M2_PR 3.22 1.03} {L1M1_PR 3.22 1.03}}}}

# The met3 runs from 0.46 to 1.61 in A and from 3.45 to 4.14 in Z, 1.15 +
# 0.69 = 1.84 um. The met2 runs from 1.36 to 1.70 in A, from 2.38 to 3.06 in
# Z, and in picked from 0.68 to 2.72 and then from 1.15 to 2.07, 0.34 + 0.68
# + 2.04 + 0.92 = 3.98 um. A and Z have 3 vias each and picked 2, 8 in all.
# The patch of A adds nothing.
test place-routes-totals "the wire length by layer and the vias of the nets" -body {
    rounded_totals [dict get [axtune::place::read_routes [case routes.def]] nets]
} -result {{met3 1.84 met2 3.98} 8}

# The met3 is the branch of S from 2.38 to 3.37, 0.99 um. The met2 is the
# trunk of S and the VGND stripe, 4.08 um each. S has 4 vias and VGND 2.
test place-routes-special-totals "the wire length by layer and the vias of the special nets" -body {
    rounded_totals [dict get [axtune::place::read_routes [case routes.def]] special]
} -result {{met3 0.99 met2 8.16} 6}

test place-routes-missing "a missing routed DEF fails" -body {
    route_error no_such_routes.def
} -result {place: no routed DEF no_such_routes.def}

test place-routes-no-nets "a routed DEF without a NETS section fails" -body {
    route_error no_nets.def
} -result {place: no_nets.def has no NETS section}

# The file stops inside the second point of Z, so END NETS is lost too.
test place-routes-truncated "a routed DEF cut off inside a net fails" -body {
    route_error truncated.def
} -result {place: truncated.def has no NETS section}

test place-routes-garbled-point "a point with a word for y fails" -body {
    route_error garbled_point.def
} -result {place: garbled_point.def: net A has a point '1610 abc'}

test place-routes-unknown-token "a number after a point fails" -body {
    route_error unknown_token.def
} -result {place: unknown_token.def: net A has '0', which is not read}

test place-routes-garbled-extension "a point with a word for its extension fails" -body {
    route_error garbled_extension.def
} -match glob -result {place: garbled_extension.def: net A *}

# Boundary at 2.76 um. Bit 0 has P ending on it at y 1.02 and Q across it at
# 3.06, and R stops 5 nm short at 1.70. In bit 1, T and U meet on the
# boundary on the one track at 7.14, and V is met2.
test place-tracks-across "met3 tracks across a boundary, per bit" -body {
    axtune::place::tracks_across [dict get [axtune::place::read_routes [case tracks.def]] nets] 2.76 2
} -result {2 1}

# The trunk of S0 is at 2.53 um. Its stub in bit 1 starts at 3.07, and the
# met3 of A in bit 1 crosses the trunk but is another net.
test place-branches "the bits where a trunk net has met3 over its trunk" -body {
    set routes [merged_routes branches.def]
    list [axtune::place::branches $routes S0 2.53 3] [axtune::place::branches $routes A 2.53 3] \
        [axtune::place::branches $routes S1 2.53 3]
} -result {{0 2} 1 {}}

# SLICE REPORT

# routes.def has 5.82 um and 8 vias in its nets. The log of the via case
# ends on 6 um and 9 vias.
test place-report-via-off "a run whose log has one via more than its DEF writes no report" -body {
    require_lef $bus_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes_via_off.log routes.time
    run_report $folder
} -result {1 {axtune: slice report: RUN/placed has 5.8 um and 8 vias in its DEF, and the router's log gives 6 um and 9 vias} {no report}}

test place-report-no-totals "a run whose log has no totals writes no report" -body {
    require_lef $bus_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes_no_totals.log routes.time
    run_report $folder
} -result {1 {axtune: slice report: RUN/placed/openroad.log gives no wire length and via count} {no report}}

# The log's first totals disagree with the DEF and its last agree, so the
# run passes the check and fails on its time.
test place-report-no-time "a run without its route time writes no report" -body {
    require_lef $bus_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes.log ""
    run_report $folder
} -result {1 {axtune: slice report: no route time RUN/placed/route.time} {no report}}

test place-report-garbled-time "a run with a garbled route time writes no report" -body {
    require_lef $bus_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes.log routes_garbled.time
    run_report $folder
} -result {1 {axtune: slice report: RUN/placed/route.time reads 'wall 0.4 cpu'} {no report}}

file delete -force $scratch
cleanupTests
