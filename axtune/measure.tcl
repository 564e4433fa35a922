namespace eval axtune::measure {
    namespace path {::tcl::mathfunc}
    variable columns {corner leakage_a hd_leakage_a leak_ratio worst_vector hd_worst_vector delay_s hd_delay_s
        delay_ratio slowest_arc hd_slowest_arc disable_s hd_disable_s energy_j hd_energy_j energy_ratio
        width_um hd_width_um area_um2 hd_area_um2}
}

# The kit cell that an axtune cell is held against.
proc axtune::measure::neighbour {cell} {
    if {![regexp {^axtune_(.+)$} $cell -> base]} {
        error "measure: $cell is not an axtune cell"
    }
    return sky130_fd_sc_hd__$base
}

# JOBS

# The jobs of one cell and variant: its leakage, then one job per arc.
proc axtune::measure::jobs {function inputs} {
    set jobs [list leakage]
    set index 0
    foreach arc [axtune::characterise::arcs $function $inputs] {
        lappend jobs arc$index
        incr index
    }
    return $jobs
}

# The conditions of the measurement of a cell at one corner: the corner,
# the function with its inputs and output, the setup that the
# characteriser's points take, whether the output is three-state, and the
# load and input ramp of every arc.
proc axtune::measure::conditions {cell plan corner_name} {
    set corner [axtune::characterise::corner $corner_name]
    set function [axtune::function::parse [dict get $plan function]]
    set output [dict get $function output]
    return [dict create corner $corner function $function inputs [axtune::characterise::plan_inputs $plan] \
        output $output setup [dict create vdd [dict get $corner vdd] output $output] \
        three_state [expr {[dict get $function enable] ne ""}] \
        load [expr {[axtune::template::get nominal_load] * 1e-12 * [axtune::characterise::drive $cell]}] \
        transition [expr {[axtune::template::get measure_transition_ps] * 1e-12}]]
}

# Runs one job on the extracted netlist of the axtune cell or of its hd
# neighbour and writes its result. The leakage job gives the leakage of
# every vector, and in a three-state cell only of the vectors with the
# driver off, with the output held at 0 and at 1. An arc job times every
# side state of each of its tables at the measurement's ramp and load.
proc axtune::measure::run_job {cell variant corner_name plan_path netlist folder job out_path} {
    set plan [axtune::netlist::read_plan $plan_path]
    set conditions [conditions $cell $plan $corner_name]
    foreach field {corner function inputs output setup three_state load transition} {
        set $field [dict get $conditions $field]
    }
    set name [expr {$variant eq "hd" ? [neighbour $cell] : $cell}]
    set ports [axtune::characterise::ports $netlist $name]
    if {$job eq "leakage"} {
        set bench_inputs [expr {$three_state ? [concat $inputs [list $output]] : $inputs}]
        set extra {}
    } elseif {[regexp {^arc([0-9]+)$} $job -> index] && $index < [llength [axtune::characterise::arcs $function $inputs]]} {
        set arc [lindex [axtune::characterise::arcs $function $inputs] $index]
        set bench_inputs $inputs
        set extra [axtune::characterise::arc_extras $arc $output $load]
    } else {
        error "measure: $cell has no job $job"
    }
    set deck [axtune::characterise::deck $name $ports $corner $netlist $bench_inputs $output $extra]
    set session [axtune::characterise::open_session $folder $deck]
    set status [catch {
        if {$job eq "leakage"} {
            set result [axtune::characterise::leakage $session $setup $function $inputs $three_state]
        } else {
            set timed [dict map {table edge} [dict get $arc edges] {dict get $edge sides}]
            set tables [time_tables $session $setup $arc $timed $transition $load]
            set result [dict create arc [dict remove $arc edges] tables $tables]
        }
    } message options]
    axtune::characterise::close_session $session
    if {$status} {
        return -options $options $message
    }
    axtune::characterise::write_result $out_path [list cell $name corner $corner_name job $job result $result]
}

# The tables of one arc, each timed at the side states that timed gives it
# (table to a list of sides), as table to a list of {side delay energy}.
proc axtune::measure::time_tables {session setup arc timed transition load} {
    set tables [dict create]
    dict for {table edge} [dict get $arc edges] {
        set points {}
        foreach side [dict get $timed $table] {
            set point [axtune::characterise::point $session $setup $arc $table $side $transition $load]
            # Each transient keeps its plot, and a session of a few hundred
            # of them ran a fifth slower without this.
            axtune::characterise::command $session "destroy all"
            lappend points [list $side [dict get $point delay] \
                [expr {[dict exists $point energy] ? [dict get $point energy] : ""}]]
        }
        dict set tables $table $points
    }
    return $tables
}

# REDUCTION

# The slowest side state of one table, as {side delay energy}. The first
# wins a tie.
proc axtune::measure::slowest_point {points} {
    if {![llength $points]} {
        error "measure: a table with no points"
    }
    set best ""
    foreach point $points {
        lassign $point side delay energy
        if {![axtune::characterise::is_number $delay]} {
            error "measure: delay '$delay' at [list $side] is not a number"
        }
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best $point
        }
    }
    return $best
}

proc axtune::measure::side_text {side} {
    set words {}
    dict for {pin level} $side {
        lappend words $pin=$level
    }
    return [join $words " "]
}

# The name of one table of an arc, as the datasheets give it.
proc axtune::measure::arc_label {arc table output} {
    set text "[dict get $arc pin] [dict get $arc edges $table input] to $output $table"
    switch -- [dict get $arc kind] {
        three_state_enable {append text " (enable)"}
        three_state_disable {append text " (disable)"}
    }
    if {[dict get $arc when] ne ""} {
        append text " when [dict get $arc when]"
    }
    return $text
}

# The figures of one variant at one corner from its job results: the worst
# vector's leakage, the worst delay over the data, select and enable arcs
# with the slowest arc named, the slowest disable arc of a three-state cell,
# the energy of one rise and one fall through the first input, and arcs, the
# slowest delay of every table of every arc as {label delay}.
proc axtune::measure::figures {function inputs results} {
    if {![dict exists $results leakage]} {
        error "measure: no leakage result"
    }
    lassign [axtune::characterise::worst_leakage [dict get $results leakage]] vector leakage
    set delay ""
    set slowest ""
    set disable ""
    set energy ""
    set arcs {}
    set all_arcs [axtune::characterise::arcs $function $inputs]
    for {set index 0} {$index < [llength $all_arcs]} {incr index} {
        if {![dict exists $results arc$index]} {
            error "measure: no result of arc $index"
        }
        set result [dict get $results arc$index]
        set arc [dict get $result arc]
        set pin [dict get $arc pin]
        set kind [dict get $arc kind]
        set energies {}
        dict for {table points} [dict get $result tables] {
            lassign [slowest_point $points] side point_delay point_energy
            lappend arcs [list [arc_label [lindex $all_arcs $index] $table [dict get $function output]] $point_delay]
            if {$kind eq "three_state_disable"} {
                if {$disable eq "" || $point_delay > $disable} {
                    set disable $point_delay
                }
                continue
            }
            if {$delay eq "" || $point_delay > $delay} {
                set delay $point_delay
                set slowest "$pin $table[expr {[dict size $side] ? " at [side_text $side]" : ""}]"
            }
            lappend energies $point_energy
        }
        if {$energy eq "" && $kind eq "combinational" && $pin eq [lindex $inputs 0]} {
            if {[llength $energies] != 2} {
                error "measure: the arc of $pin has [llength $energies] tables, not a rise and a fall"
            }
            set energy [tcl::mathop::+ {*}$energies]
        }
    }
    if {$delay eq "" || $energy eq ""} {
        error "measure: no data arc of [lindex $inputs 0] to time"
    }
    return [dict create leakage $leakage worst_vector [side_text $vector] delay $delay slowest_arc $slowest \
        disable $disable energy $energy arcs $arcs]
}

# WIDTHS

# A kit cell's width from the kit's LEF.
proc axtune::measure::kit_width {name} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    if {![file exists $path]} {
        error "measure: no kit LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\nMACRO $name\n(.*?)\nEND $name\n" $text -> body]
            || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY} $body -> width]} {
        error "measure: the kit's LEF has no size of $name"
    }
    return $width
}

# RUN

# Measures each cell and its hd neighbour at every corner, at most limit
# jobs at a time. Returns cell to corner to a row of figures, cell to CPU
# seconds, and cell to its arc rows {corner label delay hd_delay}.
proc axtune::measure::run {root cells corners limit} {
    set queue {}
    foreach cell $cells {
        set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
        set function [axtune::function::parse [dict get $plan function]]
        foreach corner $corners {
            foreach variant {axtune hd} {
                foreach job [jobs $function [axtune::characterise::plan_inputs $plan]] {
                    set folder [file join $root build measure $corner $cell $variant $job]
                    lappend queue [list [list $cell $corner $variant $job] $cell/$corner/$variant/$job $folder \
                        [list tclsh [file join $root axtune axtune.tcl] measure-job $cell $variant $corner $job $folder]]
                }
            }
        }
    }
    set results [axtune::characterise::run_jobs $root $queue $limit]
    set rows [dict create]
    set cpu [dict create]
    dict for {key entry} $results {
        lassign $key cell corner variant job
        dict set by_job $cell $corner $variant $job [dict get $entry result]
        dict set cpu $cell [expr {([dict exists $cpu $cell] ? [dict get $cpu $cell] : 0) + [dict get $entry cpu]}]
    }
    foreach cell $cells {
        set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
        set function [axtune::function::parse [dict get $plan function]]
        set inputs [axtune::characterise::plan_inputs $plan]
        set width [axtune::views::lef_width [file join $root build lef $cell.lef]]
        set hd_width [kit_width [neighbour $cell]]
        dict set arc_rows $cell {}
        foreach corner $corners {
            set own [figures $function $inputs [dict get $by_job $cell $corner axtune]]
            set hd [figures $function $inputs [dict get $by_job $cell $corner hd]]
            dict set rows $cell $corner [row $corner $own $hd $width $hd_width]
            foreach entry [dict get $own arcs] hd_entry [dict get $hd arcs] {
                if {[lindex $entry 0] ne [lindex $hd_entry 0]} {
                    error "measure: the arcs of $cell and its hd neighbour differ at $corner"
                }
                dict lappend arc_rows $cell [list $corner [lindex $entry 0] [lindex $entry 1] [lindex $hd_entry 1]]
            }
        }
    }
    return [list $rows $cpu $arc_rows]
}

# One row of the measure file. Area is the LEF width times the bit pitch,
# for the hd neighbour too.
proc axtune::measure::row {corner own hd width hd_width} {
    foreach figure {leakage delay energy} {
        if {[dict get $hd $figure] <= 0} {
            error "measure: the hd neighbour's $figure at $corner is [dict get $hd $figure]"
        }
    }
    set pitch [axtune::template::get bit_pitch]
    return [dict create corner $corner \
        leakage_a [dict get $own leakage] hd_leakage_a [dict get $hd leakage] \
        leak_ratio [expr {[dict get $own leakage] / [dict get $hd leakage]}] \
        worst_vector [dict get $own worst_vector] hd_worst_vector [dict get $hd worst_vector] \
        delay_s [dict get $own delay] hd_delay_s [dict get $hd delay] \
        delay_ratio [expr {[dict get $own delay] / [dict get $hd delay]}] \
        slowest_arc [dict get $own slowest_arc] hd_slowest_arc [dict get $hd slowest_arc] \
        disable_s [dict get $own disable] hd_disable_s [dict get $hd disable] \
        energy_j [dict get $own energy] hd_energy_j [dict get $hd energy] \
        energy_ratio [expr {[dict get $own energy] / [dict get $hd energy]}] \
        width_um $width hd_width_um $hd_width \
        area_um2 [format %.4f [expr {$width * $pitch}]] hd_area_um2 [format %.4f [expr {$hd_width * $pitch}]]]
}

# FILES

proc axtune::measure::write_csv {path rows} {
    variable columns
    set lines [list [join $columns ,]]
    dict for {corner row} $rows {
        set values {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            } elseif {[string first , $value] >= 0} {
                error "measure: $column '$value' holds a comma"
            }
            lappend values $value
        }
        lappend lines [join $values ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# The arc file of a cell: the slowest delay of every table of every arc at
# each corner, for the cell and its hd neighbour.
proc axtune::measure::write_arcs {path entries} {
    set lines [list corner,arc,delay_s,hd_delay_s,delay_ratio]
    foreach entry $entries {
        lassign $entry corner label delay hd_delay
        if {[string first , $label] >= 0} {
            error "measure: the arc '$label' holds a comma"
        }
        if {$hd_delay <= 0} {
            error "measure: the hd delay of $label at $corner is $hd_delay"
        }
        lappend lines [join [list $corner $label [format %.6g $delay] [format %.6g $hd_delay] \
            [format %.6g [expr {$delay / $hd_delay}]]] ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# Reads an arc file back as a list of {corner label delay hd_delay ratio}.
proc axtune::measure::read_arcs {path} {
    if {![file exists $path]} {
        error "measure: no arc file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "corner,arc,delay_s,hd_delay_s,delay_ratio"} {
        error "measure: $path has the header '[lindex $lines 0]'"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != 5} {
            error "measure: $path has a row of [llength $values] fields: '$line'"
        }
        foreach value [lrange $values 2 end] {
            if {![axtune::characterise::is_number $value] || $value <= 0} {
                error "measure: $path has the figure '$value' in '$line'"
            }
        }
        lappend entries $values
    }
    if {![llength $entries]} {
        error "measure: $path has no rows"
    }
    return $entries
}

# Reads a measure file back as corner to row. Every column must be there,
# and every figure a number, or blank where the cell has no disable arc.
proc axtune::measure::read_csv {path} {
    variable columns
    if {![file exists $path]} {
        error "measure: no measure file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "measure: $path has the header '[lindex $lines 0]'"
    }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "measure: $path has a row of [llength $values] fields: '$line'"
        }
        set row [dict create]
        foreach column $columns value $values {
            if {[regexp {_(a|s|j|um|um2|ratio)$} $column] && ![axtune::characterise::is_number $value]
                    && !($value eq "" && [string match *disable_s $column])} {
                error "measure: $path has $column '$value' at [lindex $values 0]"
            }
            dict set row $column $value
        }
        dict set rows [dict get $row corner] $row
    }
    if {![dict size $rows]} {
        error "measure: $path has no rows"
    }
    return $rows
}

# DISAGREEMENT

# The disagreement d of each cell and corner between the delay ratio of
# make measure and that of the cell's deck, from the values that signoff's
# spec check leaves: d = deck / measure - 1. The sizing loop holds itself to
# 1.10 / (1 + d), with d taken as 0 where it is negative.
proc axtune::measure::disagreement {values_path measure_folder cells} {
    if {![file exists $values_path]} {
        error "measure: no spec values $values_path"
    }
    set channel [open $values_path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "measure: $values_path has the header '[lindex $lines 0]'"
    }
    set deck [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        dict set deck $row $where $value
    }
    set result {}
    foreach cell $cells {
        set rows [read_csv [file join $measure_folder $cell.csv]]
        regexp {^axtune_(.+)$} $cell -> base
        dict for {corner row} $rows {
            if {![dict exists $deck ${base}_delay_ratio $corner]} {
                error "measure: $values_path has no ${base}_delay_ratio at $corner"
            }
            set deck_ratio [dict get $deck ${base}_delay_ratio $corner]
            if {![axtune::characterise::is_number $deck_ratio] || $deck_ratio <= 0} {
                error "measure: ${base}_delay_ratio at $corner is '$deck_ratio'"
            }
            set own [dict get $row delay_ratio]
            lappend result [list $cell $corner $own $deck_ratio [expr {$deck_ratio / $own - 1}]]
        }
    }
    return $result
}

# SIZING AGREEMENT

# Holds the committed chosen point of a cell's sizing record against make
# measure on the committed schematic. The record's delay ratio is the larger
# of the worst arc's and the disable arc's, as the sizing loop takes it.
# Returns one line per corner and figure as {corner figure record measured
# miss}, or {} for a record that wrote no point back. A record
# without a chosen row, or a measure file without a corner, fails.
proc axtune::measure::sizing_agreement {record_path measure_path tolerance} {
    set sizing [axtune::size::read_record $record_path]
    set comments [dict get $sizing comments]
    if {[lsearch -glob $comments "not written back*"] >= 0 || [lsearch -glob $comments "no feasible point*"] >= 0} {
        return {}
    }
    set chosen [axtune::size::chosen $sizing]
    if {$chosen eq ""} {
        error "measure: $record_path has no chosen row"
    }
    set record [lindex $chosen 1]
    set rows [read_csv $measure_path]
    set lines {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        if {![dict exists $rows $corner]} {
            error "measure: $measure_path has no row at $corner"
        }
        set row [dict get $rows $corner]
        set delay [dict get $row delay_ratio]
        if {[dict get $row disable_s] ne ""} {
            set delay [max $delay [expr {[dict get $row disable_s] / [dict get $row hd_disable_s]}]]
        }
        foreach figure {leak delay} measured [list [dict get $row leak_ratio] $delay] {
            if {![dict exists $record ${figure}_$corner]} {
                error "measure: $record_path has no ${figure}_$corner"
            }
            set value [dict get $record ${figure}_$corner]
            if {![axtune::characterise::is_number $value] || $value <= 0} {
                error "measure: $record_path has ${figure}_$corner '$value' in its chosen row"
            }
            lappend lines [list $corner $figure $value $measured [expr {abs($measured / $value - 1) > $tolerance}]]
        }
    }
    return $lines
}
