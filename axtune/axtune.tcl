set axtune_root [file dirname [file dirname [file normalize [info script]]]]
foreach step {template netlist euler order channel arrange draw views function characterise measure place def size evaluate datasheet} {
    source [file join $axtune_root axtune $step.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh axtune/axtune.tcl plan CELL NETLIST PLAN_OUT
       tclsh axtune/axtune.tcl characterise CORNER LIBERTY_OUT CELL ...
       tclsh axtune/axtune.tcl job CELL CORNER JOB FOLDER
       tclsh axtune/axtune.tcl verilog CELL LIBERTY VERILOG_OUT
       tclsh axtune/axtune.tcl measure ?-corners "CORNER ..."? OUT_FOLDER CELL ...
       tclsh axtune/axtune.tcl measure-job CELL VARIANT CORNER JOB FOLDER
       tclsh axtune/axtune.tcl disagreement SPEC_VALUES MEASURE_FOLDER REPORT_OUT CELL ...
       tclsh axtune/axtune.tcl sizing-agreement MEASURE_FOLDER CELL ...
       tclsh axtune/axtune.tcl datasheet CELL MEASURE_FOLDER LIBERTY_FOLDER OUT_FOLDER
       tclsh axtune/axtune.tcl size CELL
       tclsh axtune/axtune.tcl size-finish CELL SUMMARY
       tclsh axtune/axtune.tcl size-eval CELL REQUEST FOLDER
       tclsh axtune/axtune.tcl size-corner CELL CORNER FOLDER
       tclsh axtune/axtune.tcl slice DESCRIPTION LEF_FOLDER OUT_FOLDER
       tclsh axtune/axtune.tcl block DESCRIPTION LEF_FOLDER OUT_FOLDER
       tclsh axtune/axtune.tcl block-report DESCRIPTION LEF_FOLDER PLACED_RUN LISTED_RUN REPORT_OUT"
    exit 2
}

# Builds the layout plan of one cell from its netlist and pin plan.
proc plan_cell {cell netlist_path} {
    global axtune_root
    set plan [axtune::netlist::read_plan [file join $axtune_root cells $cell cell.tcl]]
    if {[dict get $plan name] ne $cell} {
        error "plan: cells/$cell/cell.tcl names [dict get $plan name]"
    }
    set netlist [axtune::netlist::read $netlist_path]
    if {[dict get $netlist name] ne $cell} {
        error "netlist: $netlist_path holds [dict get $netlist name], not $cell"
    }
    axtune::netlist::check $netlist $plan
    if {[dict get $plan kind] in {tap fill}} {
        if {[llength [dict get $netlist devices]]} {
            error "netlist: the [dict get $plan kind] cell $cell has devices"
        }
        if {[dict get $plan kind] eq "tap"} {
            return [list $plan $netlist "" [axtune::draw::tap]]
        }
        return [list $plan $netlist "" [axtune::draw::fill [dict get $plan tracks]]]
    }
    set arrangement [axtune::arrange::layout $netlist $plan]
    return [list $plan $netlist $arrangement [axtune::draw::geometry $arrangement $plan]]
}

# Copies a cell's sizing record from build/size into cells/CELL/sizing.csv,
# headed by the summary of its run and the comment lines given.
proc commit_record {cell summary comments} {
    global axtune_root
    set channel [open [file join $axtune_root build size $cell sizing.csv]]
    set table [read $channel]
    close $channel
    set channel [open [file join $axtune_root cells $cell sizing.csv] w]
    puts $channel "# $summary"
    puts $channel "# each row is one evaluation, whose folder was build/size/$cell/N with N its place among the rows"
    puts $channel [join $comments \n]
    puts -nonewline $channel $table
    close $channel
}

# The placed and the listed row of a slice, each as its row and trunks, with
# the cells' LEF abstracts and the lines of the placement report.
proc slice_rows {slice lef_folder} {
    lassign [axtune::place::bit_nets $slice] cells left right
    set placement [axtune::place::order $cells $left $right]
    axtune::place::check_tracks $placement
    set listed [axtune::place::listed $cells $left $right]
    set macros [axtune::def::read_macros $slice $lef_folder]
    set rows [dict create]
    set lines {}
    foreach {title result} [list placed $placement listed $listed] {
        set row [axtune::place::row $slice [dict get $result order] $macros]
        set trunks [axtune::place::trunks $slice $row $macros]
        lappend lines {*}[axtune::place::report_lines $title $result]
        lappend lines "$title row: [join [lmap item $row {format {%s %.2f} [lindex $item 0] [lindex $item 2]}] {, }] um"
        dict for {port trunk} $trunks {
            lappend lines "$title trunk $port: met2 at [lindex $trunk 2] um over [lindex $trunk 0]/[lindex $trunk 1]"
        }
        dict set rows $title [list $row $trunks]
    }
    return [list $rows $macros $lines]
}

# Places a slice by the one-dimensional placement and writes its netlist,
# the DEF of that placement and the DEF of the listed order.
proc place_slice {description lef_folder out_folder} {
    global axtune_root
    set slice [axtune::place::read_slice $description $axtune_root]
    lassign [slice_rows $slice $lef_folder] rows macros lines
    set name [dict get $slice name]

    # Nothing is written until both rows are made.
    foreach {title folder} [list placed $out_folder listed [file join $out_folder listed]] {
        lassign [dict get $rows $title] row trunks
        axtune::def::write_def $name [list [dict create slice $slice row $row trunks $trunks x 0.0 prefix ""]] \
            $macros [file join $folder $name.def]
    }
    axtune::def::write_verilog $slice $description [file join $out_folder $name.v]
    set channel [open [file join $out_folder $name.place] w]
    puts $channel [join $lines \n]
    close $channel
    return $lines
}

# Places each slice of a block by the one-dimensional placement, the slices
# side by side from the left, and writes each slice's netlist and the DEF of
# the block in the placed and in the listed order.
proc place_block {description lef_folder out_folder} {
    global axtune_root
    set block [axtune::place::read_block $description $axtune_root]
    set name [dict get $block name]
    set macros [dict create]
    set placed [dict create placed {} listed {}]
    set ends [dict create placed 0.0 listed 0.0]
    set lines {}
    foreach slice [dict get $block slices] {
        lassign [slice_rows $slice $lef_folder] rows slice_macros slice_lines
        set macros [dict merge $macros $slice_macros]
        foreach title {placed listed} {
            lassign [dict get $rows $title] row trunks
            set x [dict get $ends $title]
            dict lappend placed $title [dict create slice $slice row $row trunks $trunks x $x \
                prefix [axtune::def::prefix $slice]]
            dict set ends $title [expr {$x + [axtune::place::row_width $row $slice_macros]}]
            lappend slice_lines [format "%s left edge: %.2f um" $title $x]
        }
        lappend lines {*}[lmap line $slice_lines {string cat [dict get $slice name] " " $line}]
    }

    # Nothing is written until every row is made.
    foreach {title folder} [list placed $out_folder listed [file join $out_folder listed]] {
        axtune::def::write_def $name [dict get $placed $title] $macros [file join $folder $name.def]
    }
    foreach slice [dict get $block slices] {
        axtune::def::write_verilog $slice [dict get $slice description] [file join $out_folder [dict get $slice name].v]
    }
    set channel [open [file join $out_folder $name.place] w]
    puts $channel [join $lines \n]
    close $channel
    return $lines
}

# The figures of one routed die: the router's wire length and vias, read
# from the routed DEF and held against the router's own totals in its log.
proc route_figures {run name} {
    set routes [axtune::def::read_routes [file join $run $name.routed.def]]
    lassign [axtune::def::route_totals [dict get $routes nets]] lengths vias
    set routed [expr {[tcl::mathop::+ 0 {*}[dict values $lengths]]}]
    set log_path [file join $run openroad.log]
    if {![file isfile $log_path]} {
        error "slice report: no router log $log_path"
    }
    set channel [open $log_path r]
    set log [read $channel]
    close $channel
    # The router prints its totals after each iteration; the last are final.
    set log_lengths [regexp -all -inline -line {^Total wire length = ([0-9]+) um\.$} $log]
    set log_via_counts [regexp -all -inline -line {^Total number of vias = ([0-9]+)\.$} $log]
    if {![llength $log_lengths] || ![llength $log_via_counts]} {
        error "slice report: $log_path gives no wire length and via count"
    }
    set log_length [lindex $log_lengths end]
    set log_vias [lindex $log_via_counts end]
    if {abs($routed - $log_length) > 1.0 || $vias != $log_vias} {
        error "slice report: $run has [format %.1f $routed] um and $vias vias in its DEF, and the router's log gives $log_length um and $log_vias vias"
    }
    set trunk_lengths [dict create]
    set trunk_vias 0
    dict for {net route} [dict get $routes special] {
        if {$net in [axtune::template::supplies]} {
            continue
        }
        lassign [axtune::def::route_totals [dict create $net $route]] net_lengths net_vias
        dict for {layer length} $net_lengths {
            set before [expr {[dict exists $trunk_lengths $layer] ? [dict get $trunk_lengths $layer] : 0}]
            dict set trunk_lengths $layer [expr {$before + $length}]
        }
        incr trunk_vias $net_vias
    }
    set time_path [file join $run route.time]
    if {![file isfile $time_path]} {
        error "slice report: no route time $time_path"
    }
    set channel [open $time_path r]
    set time_line [read $channel]
    close $channel
    if {![regexp {^wall ([0-9.]+) cpu ([0-9.]+)\s*$} $time_line -> wall cpu]} {
        error "slice report: $time_path reads '[string trim $time_line]'"
    }
    set trunk_total [expr {[tcl::mathop::+ 0 {*}[dict values $trunk_lengths]]}]
    return [dict create routes $routes lengths $lengths vias $vias routed $routed trunk_lengths $trunk_lengths \
        trunk_vias $trunk_vias trunk_total $trunk_total wall $wall cpu $cpu]
}

# The slice report of a routed block: its size, and for each route each
# slice's order, the met3 tracks that each gap needs and those that the
# route used, and its trunks, then the figures of the route of the die.
proc block_report {description lef_folder placed_run listed_run} {
    global axtune_root
    set block [axtune::place::read_block $description $axtune_root]
    set name [dict get $block name]
    set slices [dict get $block slices]
    set pitch [axtune::template::get bit_pitch]

    # PLACEMENTS
    set layouts [dict create placed {} listed {}]
    foreach slice $slices {
        lassign [axtune::place::bit_nets $slice] cells left right
        set macros [axtune::def::read_macros $slice $lef_folder]
        foreach {title placement} [list placed [axtune::place::order $cells $left $right] \
                listed [axtune::place::listed $cells $left $right]] {
            set row [axtune::place::row $slice [dict get $placement order] $macros]
            dict lappend layouts $title [dict create slice $slice macros $macros placement $placement row $row \
                trunks [axtune::place::trunks $slice $row $macros] width [axtune::place::row_width $row $macros]]
        }
    }
    set widths [lmap layout [dict get $layouts placed] {dict get $layout width}]
    set height [expr {[tcl::mathfunc::max {*}[lmap slice $slices {dict get $slice bits}]] * $pitch}]
    set lines [list [format "%s: %d slices, %.2f um wide and %.2f um high" $name [llength $slices] \
        [tcl::mathop::+ {*}$widths] $height]]
    set x 0.0
    foreach layout [dict get $layouts placed] {
        set slice [dict get $layout slice]
        lappend lines [format "%s: %d bits, %.2f um wide and %.2f um high, from %.2f um" [dict get $slice name] \
            [dict get $slice bits] [dict get $layout width] [expr {[dict get $slice bits] * $pitch}] $x]
        set x [expr {$x + [dict get $layout width]}]
    }
    lappend lines ""

    # ROUTES
    set order_summary [dict create]
    set route_summary {}
    foreach {title run} [list placed $placed_run listed $listed_run] {
        set figures [route_figures $run $name]
        set all [dict merge [dict get $figures routes nets] [dict get $figures routes special]]
        set x 0.0
        foreach layout [dict get $layouts $title] {
            dict with layout {}
            set slice_name [dict get $slice name]
            set bits [dict get $slice bits]
            set own [dict create]
            foreach net [axtune::def::slice_nets $slice [axtune::def::prefix $slice]] {
                if {[dict exists $all $net]} {
                    dict set own $net [dict get $all $net]
                }
            }
            lappend lines "$title $slice_name order: [join [lmap item $row {lindex $item 0}] {, }]"
            set positions [dict create]
            foreach item $row {
                dict set positions [lindex $item 0] [lindex $item 2]
            }
            foreach gap [dict get $placement gaps] {
                lassign $gap before after nets
                # The end gaps lie on the boundary of the tap column.
                set boundary [expr {[dict exists $positions $after] ? [dict get $positions $after]
                    : [dict get $positions $before] + [dict get $macros [dict get $slice instances $before cell] width]}]
                set counts [axtune::def::tracks_across $own [expr {$x + $boundary}] $bits]
                lappend lines [format "%s %s gap %s | %s at %.2f um: %d met3 tracks needed, %d to %d used in the route" \
                    $title $slice_name $before $after [expr {$x + $boundary}] [llength $nets] \
                    [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]]
            }
            dict for {port trunk} $trunks {
                lassign $trunk trunk_instance trunk_pin trunk_x
                set trunk_x [expr {$x + $trunk_x}]
                set branched [llength [axtune::def::branches $own $port $trunk_x $bits]]
                set pins 0
                dict for {cell_pin net} [concat {*}[lmap {instance attributes} [dict get $slice instances] {dict get $attributes pins}]] {
                    if {$net eq $port} {
                        incr pins
                    }
                }
                if {$pins > 1 && $branched != $bits} {
                    error "slice report: $slice_name's $port has a met3 branch in $branched of $bits bits"
                }
                lappend lines [format "%s %s trunk %s: met2 at %.2f um over %s/%s, a met3 branch in %d of %d bits" \
                    $title $slice_name $port $trunk_x $trunk_instance $trunk_pin $branched $bits]
            }
            dict lappend order_summary $slice_name [format "%-8s %-7s %-40s %2d" $slice_name $title \
                [join [dict get $placement order] {, }] [dict get $placement tracks]]
            set x [expr {$x + $width}]
        }
        set total [expr {[dict get $figures routed] + [dict get $figures trunk_total]}]
        set vias [expr {[dict get $figures vias] + [dict get $figures trunk_vias]}]
        lappend lines [format "%s route: %.1f um of signal wire (router %.1f um, trunks and branches %.1f um), %d vias, wall %.1f s, cpu %.1f s" \
            $title $total [dict get $figures routed] [dict get $figures trunk_total] $vias \
            [dict get $figures wall] [dict get $figures cpu]]
        set layers {}
        dict for {layer length} [dict get $figures lengths] {
            lappend layers [format "%s %.1f um" $layer $length]
        }
        lappend lines "$title router wire by layer: [join $layers {, }]"
        lappend lines ""
        lappend route_summary [format "%-7s %8.1f %5d" $title $total $vias]
    }
    lappend lines "slice    order   cells                                    tracks"
    lappend lines {*}[concat {*}[dict values $order_summary]]
    lappend lines ""
    lappend lines "route    wire um  vias"
    lappend lines {*}$route_summary
    return $lines
}

if {[llength $argv] < 1} {
    usage
}
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        plan {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - cell netlist_path out_path
            set cpu_start [axtune::arrange::cpu_seconds]
            lassign [plan_cell $cell $netlist_path] plan netlist arrangement layout
            set cpu [expr {[axtune::arrange::cpu_seconds] - $cpu_start}]
            axtune::draw::write_plan $out_path $layout $cell [dict get $netlist ports] $plan
            if {$arrangement ne ""} {
                puts [axtune::views::arrangement_report $cell $arrangement]
                puts [axtune::arrange::bound_line $cell [axtune::arrange::width_check $arrangement $plan]]
                puts [axtune::arrange::search_line $cell $arrangement [dict get $plan area_bound]]
            }
            puts [format "%s plan CPU time %.2f s" $cell $cpu]
        }
        characterise {
            if {[llength $argv] < 4} {
                usage
            }
            set cells [lassign $argv - corner_name out_path]
            axtune::characterise::checked_corner $corner_name
            set limit [expr {[info exists env(AXTUNE_JOBS)] ? $env(AXTUNE_JOBS) : [exec nproc]}]
            set results [axtune::characterise::run_all $axtune_root $corner_name $cells $limit]
            set entries {}
            foreach cell $cells {
                set plan [axtune::netlist::read_plan [file join $axtune_root cells $cell cell.tcl]]
                set width [axtune::views::lef_width [file join $axtune_root build lef $cell.lef]]
                set by_job [dict get $results $cell]
                set cpu 0
                dict for {job entry} $by_job {
                    set cpu [expr {$cpu + [dict get $entry cpu]}]
                }
                lappend entries [list $cell $plan $width $by_job]
                puts [format "characterise %s %s: %d jobs, %.2f CPU-minutes" $cell $corner_name [dict size $by_job] [expr {$cpu / 60.0}]]
            }
            axtune::views::write_liberty $out_path [axtune::characterise::corner $corner_name] $entries
        }
        job {
            if {[llength $argv] != 5} {
                usage
            }
            lassign $argv - cell corner_name job folder
            axtune::characterise::run_job $cell $corner_name [file join $axtune_root cells $cell cell.tcl] \
                [file join $axtune_root build extracted $cell.spice] [file join $folder ngspice] $job [file join $folder result.tcl]
        }
        verilog {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - cell liberty_path out_path
            set plan [axtune::netlist::read_plan [file join $axtune_root cells $cell cell.tcl]]
            axtune::views::write_verilog $out_path $plan $liberty_path lib/[file tail $liberty_path]
        }
        measure {
            if {[llength $argv] < 3} {
                usage
            }
            set corners {tt_025C_1v80 ss_100C_1v60}
            if {[lindex $argv 1] eq "-corners"} {
                set corners [lindex $argv 2]
                set argv [lreplace $argv 1 2]
                if {![llength $corners] || [llength $argv] < 3} {
                    usage
                }
            }
            foreach corner $corners {
                axtune::characterise::checked_corner $corner
            }
            set cells [lassign $argv - out_folder]
            set limit [expr {[info exists env(AXTUNE_JOBS)] ? $env(AXTUNE_JOBS) : [exec nproc]}]
            file mkdir $out_folder
            lassign [axtune::measure::run $axtune_root $cells $corners $limit] rows cpu arc_rows
            foreach cell $cells {
                axtune::measure::write_csv [file join $out_folder $cell.csv] [dict get $rows $cell]
                axtune::measure::write_arcs [file join $out_folder ${cell}_arcs.csv] [dict get $arc_rows $cell]
                foreach corner $corners {
                    set row [dict get $rows $cell $corner]
                    puts [format "measure %s %s: leakage %.3g A (hd %.3g A, ratio %.3f), delay %.4g s (hd %.4g s, ratio %.3f), energy ratio %.3f" \
                        $cell $corner [dict get $row leakage_a] [dict get $row hd_leakage_a] [dict get $row leak_ratio] \
                        [dict get $row delay_s] [dict get $row hd_delay_s] [dict get $row delay_ratio] [dict get $row energy_ratio]]
                }
                puts [format "measure %s: %.2f CPU-minutes" $cell [expr {[dict get $cpu $cell] / 60.0}]]
            }
        }
        disagreement {
            if {[llength $argv] < 5} {
                usage
            }
            set cells [lassign $argv - values_path measure_folder out_path]
            set lines {}
            foreach entry [axtune::measure::disagreement $values_path $measure_folder $cells] {
                lassign $entry cell corner own deck d
                lappend lines [format "%s %s: delay ratio %.5f in make measure, %.5f in the deck, d %+.5f" $cell $corner $own $deck $d]
            }
            set channel [open $out_path w]
            puts $channel [join $lines \n]
            close $channel
            puts [join $lines \n]
        }
        datasheet {
            if {[llength $argv] != 5} {
                usage
            }
            lassign $argv - cell measure_folder liberty_folder out_folder
            axtune::datasheet::write $axtune_root $cell $measure_folder $liberty_folder $out_folder
        }
        sizing-agreement {
            if {[llength $argv] < 3} {
                usage
            }
            set cells [lassign $argv - measure_folder]
            set misses 0
            foreach cell $cells {
                set record_path [file join $axtune_root cells $cell sizing.csv]
                if {![file exists $record_path]} {
                    puts "$cell: not sized, no record to compare"
                    continue
                }
                set lines [axtune::measure::sizing_agreement $record_path [file join $measure_folder $cell.csv] 0.02]
                if {![llength $lines]} {
                    puts "$cell: the sizing run wrote no point back, so make measure does not measure one"
                    continue
                }
                foreach line $lines {
                    lassign $line corner figure record measured miss
                    puts [format "%s %s: %s ratio %.5f in the sizing record, %.5f in make measure%s" $cell $corner $figure \
                        $record $measured [expr {$miss ? ", more than 2 % apart" : ""}]]
                    incr misses $miss
                }
            }
            if {$misses} {
                puts stderr "sizing-agreement: $misses figures differ from their sizing records by more than 2 %"
                exit 1
            }
        }
        size {
            if {[llength $argv] != 2} {
                usage
            }
            set cell [lindex $argv 1]
            set limit [expr {[info exists env(AXTUNE_JOBS)] ? $env(AXTUNE_JOBS) : [exec nproc]}]
            set record [axtune::size::run_cell $axtune_root $cell $limit]
            axtune::size::write_record [file join $axtune_root build size $cell sizing.csv] $record
            puts "size $cell: [llength [dict get $record points]] evaluations, [expr {[dict get $record converged] ? "converged" : "capped"}] after [dict get $record rounds] rounds"
        }
        size-finish {
            if {[llength $argv] != 3} {
                usage
            }
            lassign $argv - cell summary
            set record_path [file join $axtune_root build size $cell sizing.csv]
            set chosen [axtune::size::chosen_row $record_path]
            if {$chosen eq ""} {
                commit_record $cell $summary [list "# no feasible point: the schematic keeps its sizes"]
                puts "size $cell: no feasible point, the schematic stays as it is"
                exit 0
            }
            lassign $chosen number row
            set folder [file join $axtune_root build size $cell $number]
            # A point timed again at every side state was measured on the
            # layout of its earlier evaluation, whose folder holds it.
            set channel [open [file join $axtune_root build size $cell $number.request]]
            set request [read $channel]
            close $channel
            if {[dict get $request from] ne ""} {
                set folder [dict get $request from]
            }
            set figures [axtune::size::deck_check $axtune_root $cell $folder]
            set failures {}
            dict for {corner_name values} $figures {
                if {[dict get $values leak_ratio] > 1.0} {
                    lappend failures "leak ratio [dict get $values leak_ratio] at $corner_name"
                }
                if {[dict get $values delay_ratio] > 1.10} {
                    lappend failures "delay ratio [dict get $values delay_ratio] at $corner_name"
                }
            }
            set deck_line "# the deck on the chosen point: [join [lmap {corner_name values} $figures {format {%s leak ratio %.4f, delay ratio %.4f} $corner_name [dict get $values leak_ratio] [dict get $values delay_ratio]}] {; }]"
            set comments [list "# chosen: evaluation $number ([dict get $row move] in round [dict get $row round])" $deck_line]
            if {[llength $failures]} {
                lappend comments "# not written back: the deck fails its rows with [join $failures {, }]"
            }
            commit_record $cell $summary $comments
            if {[llength $failures]} {
                puts "size $cell: the deck fails the chosen point with [join $failures {, }], so the schematic stays as it is"
                exit 0
            }
            axtune::size::write_back [file join $folder $cell.sch] [file join $axtune_root cells $cell $cell.sch]
            puts "size $cell: evaluation $number written back to cells/$cell/$cell.sch"
        }
        size-eval {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - cell request_path folder
            set channel [open $request_path]
            set request [read $channel]
            close $channel
            foreach field {point sides from} {
                if {[catch {dict get $request $field} $field]} {
                    error "size-eval: $request_path gives no $field"
                }
            }
            set devices [axtune::size::read_map [file join $axtune_root build size devices.csv]]
            set result [axtune::evaluate::point $axtune_root $cell $point $folder $devices $sides $from]
            axtune::characterise::write_result [file join $folder result.tcl] [list cell $cell job evaluate result $result]
        }
        size-corner {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - cell corner_name folder
            set channel [open [file join $folder request.tcl]]
            set request [read $channel]
            close $channel
            set plan [axtune::netlist::read_plan [file join $axtune_root cells $cell cell.tcl]]
            set result [axtune::evaluate::corner $cell $plan [dict get $request netlist] $corner_name \
                [file join $folder ngspice] [dict get $request sides]]
            axtune::characterise::write_result [file join $folder result.tcl] [list cell $cell job $corner_name result $result]
        }
        size-map {
            if {[llength $argv] != 3} {
                usage
            }
            lassign $argv - out_path folder
            set rows {}
            foreach type {nfet pfet} {
                foreach corner_name {tt_025C_1v80 ss_100C_1v60} {
                    set widths {}
                    for {set w 42} {$w <= 200} {incr w} {
                        lappend widths [format %.2f [expr {$w / 100.0}]]
                    }
                    lappend rows {*}[axtune::size::device_map $type $corner_name $widths \
                        [axtune::template::get length_ladder] [file join $folder $type $corner_name]]
                }
            }
            set channel [open $out_path w]
            puts $channel type,corner,l,w,current
            foreach row $rows {
                puts $channel [join $row ,]
            }
            close $channel
        }
        measure-job {
            if {[llength $argv] != 6} {
                usage
            }
            lassign $argv - cell variant corner_name job folder
            if {$variant ni {axtune hd}} {
                usage
            }
            set name [expr {$variant eq "hd" ? [axtune::measure::neighbour $cell] : $cell}]
            axtune::measure::run_job $cell $variant $corner_name [file join $axtune_root cells $cell cell.tcl] \
                [file join $axtune_root build extracted $name.spice] [file join $folder ngspice] $job [file join $folder result.tcl]
        }
        slice {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - description lef_folder out_folder
            puts [join [place_slice $description $lef_folder $out_folder] \n]
        }
        block {
            if {[llength $argv] != 4} {
                usage
            }
            lassign $argv - description lef_folder out_folder
            puts [join [place_block $description $lef_folder $out_folder] \n]
        }
        block-report {
            if {[llength $argv] != 6} {
                usage
            }
            lassign $argv - description lef_folder placed_run listed_run out_path
            set lines [block_report $description $lef_folder $placed_run $listed_run]
            set channel [open $out_path w]
            puts $channel [join $lines \n]
            close $channel
        }
        default {
            usage
        }
    }
} message]} {
    puts stderr "axtune: $message"
    exit 1
}
