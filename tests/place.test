package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
foreach step {template netlist place def} {
    source [file join $root axtune $step.tcl]
}
source [file join $here report_runs.tcl]
set cases [file join $here cases place]
set def_cases [file join $here cases def]
set block_cases [file join $here cases block]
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
    if {![catch {axtune::def::read_lef $path} message]} {
        return "[file tail $path] was read without an error"
    }
    return [string map [list $path [file tail $path]] $message]
}

# The error of reading a block case, with the cases' folder cut to CASES.
proc block_error {name} {
    global root block_cases
    if {![catch {axtune::place::read_block [file join $block_cases $name] $root} message]} {
        return "$name was read without an error"
    }
    return [string map [list $block_cases CASES] $message]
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
    return [run_placement slice $description $lefs]
}

proc run_block {description {lefs ""}} {
    return [run_placement block $description $lefs]
}

proc run_placement {command_name description lefs} {
    global root lef_folder scratch
    if {$lefs eq ""} {
        set lefs $lef_folder
    }
    set out [file join $scratch run[incr ::run_count]]
    file mkdir $out
    set command [list [info nameofexecutable] [file join $root axtune axtune.tcl] $command_name $description $lefs $out]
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
set pair_masters {axtune_tap_1 axtune_ebufn_2 axtune_einvn_1 axtune_mux2_1}
set pair [file join $block_cases pair.tcl]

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

test place-slice-bus2-16 "the bus2_16 description reads" -body {
    set slice [axtune::place::read_slice [file join $root slices bus2_16 slice.tcl] $root]
    list [dict get $slice name] [dict get $slice bits] [dict get $slice tap] \
        [dict keys [dict get $slice instances]] [axtune::place::bit_nets $slice]
} -result {bus2_16 16 axtune_tap_1 {mux2 buffer mux2i inverter repeater} {{{mux2 {B0 B1 S selected}} {buffer {EN_N X selected}} {mux2i {B0 B1 S picked}} {inverter {EN Y picked}} {repeater {C EN_N V}}} {B0 B1 C} {X Y V}}}

# repeater leaves 4 nets open on the left, since it finishes C, and
# inverter 3 on the right. Then buffer 5 on the left, where mux2 and mux2i
# would leave 6, mux2i 5 on the right, and mux2 last. Gaps 3 4 5 5 3 3,
# and the listed order needs all 6 tracks of a bit between buffer and
# mux2i.
test place-slice-bus2-16-order "the bus2_16 placement" -body {
    set slice [axtune::place::read_slice [file join $root slices bus2_16 slice.tcl] $root]
    lassign [axtune::place::bit_nets $slice] cells left right
    set placement [axtune::place::order $cells $left $right]
    set listed [axtune::place::listed $cells $left $right]
    list [dict get $placement order] [dict get $placement steps] [gap_counts $placement] \
        [dict get $placement tracks] [gap_nets $listed] [dict get $listed tracks] \
        [axtune::place::check_tracks $placement]
} -result {{repeater buffer mux2 mux2i inverter} {{left repeater 4 2} {right inverter 3 2} {left buffer 5 2} {right mux2i 5 1} {left mux2 5 4}} {3 4 5 5 3 3} 5 {{{left end} mux2 {B0 B1 C}} {mux2 buffer {B0 B1 C S selected}} {buffer mux2i {B0 B1 C EN_N S X}} {mux2i inverter {C EN_N X picked}} {inverter repeater {C EN_N X Y}} {repeater {right end} {V X Y}}} 6 {}}

# BLOCK DESCRIPTION

test place-block-bus-block "the block description reads its slices in order" -body {
    set block [axtune::place::read_block [file join $root slices block.tcl] $root]
    list [dict get $block name] [lmap slice [dict get $block slices] {
        list [dict get $slice name] [dict get $slice bits] [file tail [file dirname [dict get $slice description]]]
    }]
} -result {bus_block {{bus4_16 16 bus4_16} {bus2_16 16 bus2_16}}}

# B of right enters on track 3, next to track 4 where Z of left leaves.
test place-block-next-track "a left-end pin on the track next to the neighbour's right-end pin passes" -body {
    set block [axtune::place::read_block $pair $root]
    list [dict get $block name] [lmap slice [dict get $block slices] {dict get $slice name}]
} -result {pair {left right}}

test place-block-same-track "a left-end pin on the track of the neighbour's right-end pin fails" -body {
    block_error track_clash.tcl
} -result {block: CASES/track_clash.tcl: left's Z and clash's B meet on met3 track 4 where the slices abut}

# The pair's slices in the other order put Y of right and A of left on
# track 1 where they abut.
test place-block-order "the abutment is checked in the listed order of the slices" -body {
    block_error reversed.tcl
} -result {block: CASES/reversed.tcl: right's Y and left's A meet on met3 track 1 where the slices abut}

test place-block-missing "a missing block description fails" -body {
    block_error no_such_block.tcl
} -result {block: no file CASES/no_such_block.tcl}

test place-block-missing-slice "a block naming a slice that does not exist fails" -body {
    block_error missing_slice.tcl
} -result {block: CASES/missing_slice.tcl: slice absent does not exist (no absent/slice.tcl beside the description)}

test place-block-not-tcl "a block description that is not Tcl fails" -body {
    block_error not_tcl.tcl
} -result {block: CASES/not_tcl.tcl: missing close-brace}

test place-block-no-slices "a block description without slices fails" -body {
    block_error no_slices.tcl
} -result {block: CASES/no_slices.tcl does not set slices}

test place-block-empty "a block of no slices fails" -body {
    block_error empty.tcl
} -result {block: CASES/empty.tcl: slices is not a list of one slice or more}

test place-block-name "a block name that is not an identifier fails" -body {
    block_error bad_name.tcl
} -result {block: CASES/bad_name.tcl: name 'pair of slices' is not an identifier}

test place-block-twice "a slice listed twice fails" -body {
    block_error twice.tcl
} -result {block: CASES/twice.tcl: slice left is listed twice}

test place-block-bits "slices of 2 and 1 bits fail" -body {
    block_error bits.tcl
} -result {block: CASES/bits.tcl: slices left and short have 2 and 1 bits}

test place-block-renamed "a slice whose description gives another name fails" -body {
    block_error renamed.tcl
} -result {block: CASES/renamed.tcl: renamed/slice.tcl describes other}

test place-block-shared-port "a port in two slices fails" -body {
    block_error shared_port.tcl
} -result {block: CASES/shared_port.tcl: port E is in both left and shared}

test place-block-broken-slice "a slice description that fails fails the block" -body {
    block_error broken_slice.tcl
} -result {slice: CASES/broken/slice.tcl: instance inverter leaves pin TE_B unconnected}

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

# BLOCK COMMAND

# Right starts where left's row of a tap, the buffer, the inverter and a
# tap ends.
test place-command-block "a good block run writes each slice's netlist, both DEF files and the report" -body {
    require_lef $pair_masters
    lassign [run_block $pair] status output files
    set lines [split $output \n]
    set tap [dict get [axtune::def::read_lef [file join $lef_folder axtune_tap_1.lef]] width]
    set buffer [dict get [axtune::def::read_lef [file join $lef_folder axtune_ebufn_2.lef]] width]
    set inverter [dict get [axtune::def::read_lef [file join $lef_folder axtune_einvn_1.lef]] width]
    set edge [format %.2f [expr {2 * $tap + $buffer + $inverter}]]
    list $status [lindex $lines 0] [string map [list $edge EDGE] [lsearch -all -inline -glob $lines {* left edge: *}]] $files
} -result {0 {left placed order: buffer, inverter} {{left placed left edge: 0.00 um} {left listed left edge: 0.00 um} {right placed left edge: EDGE um} {right listed left edge: EDGE um}} {left.v listed listed/pair.def pair.def pair.place right.v}}

test place-command-block-clash "a block run on slices that clash writes nothing" -body {
    require_lef $pair_masters
    lassign [run_block [file join $block_cases track_clash.tcl]] status output files
    list [expr {$status != 0}] [string match "axtune: block: *track_clash.tcl: left's Z and clash's B meet*" $output] $files
} -result {1 1 {}}

# The LEF folder holds left's cells only, so right fails on its mux after
# left's rows are made.
test place-command-block-late-failure "a block run that fails on its second slice writes nothing" -body {
    require_lef $pair_masters
    set lefs [file join $scratch left_lef]
    file mkdir $lefs
    foreach master {axtune_tap_1 axtune_ebufn_2 axtune_einvn_1} {
        file copy [file join $lef_folder $master.lef] $lefs
    }
    lassign [run_block $pair $lefs] status output files
    list [expr {$status != 0}] [string map [list $lefs LEFS] $output] $files
} -result {1 {axtune: def: no LEF LEFS/axtune_mux2_1.lef} {}}

# PIN TRACKS

# Bus tracks are at 0.23 + 0.46 k and an mcon reaches 0.085 either side.
test place-pin-exact "li1 of exactly one mcon on track 0.69 holds it" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $pin_access_cases mcon_pad.lef]] P
} -result 0.690

test place-pin-short "li1 one grid step short of an mcon in y holds none" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $pin_access_cases short_pad.lef]] P
} -returnCodes error -result {place: pin P of axtune_case_short holds no mcon on a bus track}

# From 0.100 to 1.300: mcons at 0.23 (0.145 to 0.315), 0.69 and 1.15 (to
# 1.235). The one at 1.61 would reach 1.695.
test place-pin-wide "wide li1 holds every track that fits" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] WIDE
} -result {0.230 0.690 1.150}

test place-pin-on-track "li1 centred on a track holds it" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] ON_TRACK
} -result 0.690

# From 0.610 to 0.775: the mcon at 0.69 would start at 0.605.
test place-pin-narrow "li1 0.005 um narrower than an mcon holds none" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] NARROW
} -returnCodes error -result {place: pin NARROW of axtune_case_pads holds no mcon on a bus track}

# From 0.800 to 1.100: 0.69 would start at 0.605 and 1.15 end at 1.235.
test place-pin-between "li1 wide enough but between tracks holds none" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] BETWEEN
} -returnCodes error -result {place: pin BETWEEN of axtune_case_pads holds no mcon on a bus track}

test place-pin-low "li1 0.165 um high holds none" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] LOW
} -returnCodes error -result {place: pin LOW of axtune_case_pads holds no mcon on a bus track}

test place-pin-second-shape "a pin's second shape can hold the mcon" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] SECOND
} -result 1.150

test place-pin-metal-only "a pin without li1 holds none" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] METAL
} -returnCodes error -result {place: pin METAL of axtune_case_pads holds no mcon on a bus track}

test place-pin-unknown "a pin that the LEF lacks fails" -body {
    axtune::place::pin_tracks [axtune::def::read_lef [file join $def_cases pads.lef]] OBSTRUCTION
} -returnCodes error -result {place: axtune_case_pads has no pin OBSTRUCTION in its LEF}

# SLICE REPORT

# Fills a run with routes.def and the given router log and route time from
# the cases, leaving out the file whose case is "".
proc hand_run {run log time} {
    global def_cases
    file copy [file join $def_cases routes.def] [file join $run pair.routed.def]
    if {$log ne ""} {
        file copy [case $log] [file join $run openroad.log]
    }
    if {$time ne ""} {
        file copy [case $time] [file join $run route.time]
    }
}

# routes.def has 5.82 um and 8 vias in its nets. The log of the via case
# ends on 6 um and 9 vias.
test place-report-via-off "a run whose log has one via more than its DEF writes no report" -body {
    require_lef $pair_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes_via_off.log routes.time
    run_report $folder $pair
} -result {1 {axtune: slice report: RUN/placed has 5.8 um and 8 vias in its DEF, and the router's log gives 6 um and 9 vias} {no report}}

test place-report-no-totals "a run whose log has no totals writes no report" -body {
    require_lef $pair_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes_no_totals.log routes.time
    run_report $folder $pair
} -result {1 {axtune: slice report: RUN/placed/openroad.log gives no wire length and via count} {no report}}

# The log's first totals disagree with the DEF and its last agree, so the
# run passes the check and fails on its time.
test place-report-no-time "a run without its route time writes no report" -body {
    require_lef $pair_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes.log ""
    run_report $folder $pair
} -result {1 {axtune: slice report: no route time RUN/placed/route.time} {no report}}

test place-report-garbled-time "a run with a garbled route time writes no report" -body {
    require_lef $pair_masters
    set folder [report_folder]
    hand_run [file join $folder placed] routes.log routes_garbled.time
    run_report $folder $pair
} -result {1 {axtune: slice report: RUN/placed/route.time reads 'wall 0.4 cpu'} {no report}}

file delete -force $scratch
cleanupTests
