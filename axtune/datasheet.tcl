namespace eval axtune::datasheet {
    namespace path {::tcl::mathfunc}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable slow ss_100C_1v60
}

# LIBERTY

# The pins of one cell in a Liberty file written by the characteriser, as
# pin to direction and capacitance in pF. Every pin gives its direction and
# every input its capacitance. An output gives one only when it can be
# turned off, as the characteriser writes it.
proc axtune::datasheet::liberty_pins {path cell} {
    if {![file exists $path]} {
        error "datasheet: no Liberty file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![llength [lsearch -all -regexp $lines {^\s*capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)\s*;}]]} {
        error "datasheet: $path does not count capacitance in pF"
    }
    set start [lsearch -regexp $lines "^\\s*cell \\(\"$cell\"\\) \\x7b\\s*\$"]
    if {$start < 0} {
        error "datasheet: $path has no cell $cell"
    }
    set depth 0
    set pin ""
    set pins [dict create]
    foreach line [lrange $lines $start end] {
        if {$depth == 1 && [regexp {^\s*pin \("([^"]+)"\) \{\s*$} $line -> name]} {
            set pin $name
            dict set pins $pin [dict create]
        } elseif {$depth == 2 && $pin ne "" && [regexp {^\s*(direction|capacitance) : "?([^";]+)"?;\s*$} $line -> key value]} {
            dict set pins $pin $key $value
        }
        incr depth [regexp -all {\{} $line]
        incr depth -[regexp -all {\}} $line]
        if {$depth == 1} {
            set pin ""
        }
        if {$depth <= 0} {
            break
        }
    }
    if {$depth > 0} {
        error "datasheet: the cell $cell in $path does not end"
    }
    if {![dict size $pins]} {
        error "datasheet: the cell $cell in $path has no pins"
    }
    dict for {name fields} $pins {
        if {![dict exists $fields direction]} {
            error "datasheet: pin $name of $cell in $path has no direction"
        }
        if {![dict exists $fields capacitance]} {
            if {[dict get $fields direction] eq "input"} {
                error "datasheet: pin $name of $cell in $path has no capacitance"
            }
            continue
        }
        set value [dict get $fields capacitance]
        if {![axtune::characterise::is_number $value] || $value <= 0} {
            error "datasheet: pin $name of $cell in $path has the capacitance '$value'"
        }
    }
    return $pins
}

# SIZING RECORD

# A committed sizing record: its comment lines without the #, and its rows
# as dicts. The first comment names the run that made it.
proc axtune::datasheet::read_record {path} {
    if {![file exists $path]} {
        error "datasheet: no sizing record $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set comments {}
    set table {}
    foreach line $lines {
        if {[string match #* $line]} {
            lappend comments [string trim [string range $line 1 end]]
        } else {
            lappend table $line
        }
    }
    if {![llength $comments] || ![string match "made by *" [lindex $comments 0]]} {
        error "datasheet: $path does not name the run that made it"
    }
    set header [split [lindex $table 0] ,]
    foreach column {round move tracks leak_ss_100C_1v60 delay_ss_100C_1v60 verdict chosen} {
        if {$column ni $header} {
            error "datasheet: $path has no column $column"
        }
    }
    set rows {}
    foreach line [lrange $table 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            error "datasheet: $path has a row of [llength $values] fields: '$line'"
        }
        set row [dict create]
        foreach column $header value $values {
            if {[regexp {^(leak|delay)_} $column] && $value ne "" && ![axtune::characterise::is_number $value]} {
                error "datasheet: $path has $column '$value'"
            }
            dict set row $column $value
        }
        if {[dict get $row chosen] ni {0 1}} {
            error "datasheet: $path has chosen '[dict get $row chosen]'"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "datasheet: $path has no rows"
    }
    return [dict create comments $comments rows $rows]
}

# The chosen row of a record, or "" for a run with no feasible point, which
# its record must say.
proc axtune::datasheet::chosen {record} {
    set found {}
    foreach row [dict get $record rows] {
        if {[dict get $row chosen]} {
            lappend found $row
        }
    }
    if {[llength $found] > 1} {
        error "datasheet: the sizing record has [llength $found] chosen rows"
    }
    if {![llength $found]} {
        if {"no feasible point: the schematic keeps its sizes" ni [dict get $record comments]} {
            error "datasheet: the sizing record has no chosen row and does not say why"
        }
        return ""
    }
    return [lindex $found 0]
}

# PAGE

proc axtune::datasheet::scaled {value factor format} {
    return [format $format [expr {$value * $factor}]]
}

# The lines of one datasheet. Every figure comes from the inputs, and each
# ratio is the quotient of the two figures beside it.
proc axtune::datasheet::page {cell plan neighbour rows arcs pins record chosen} {
    variable corners
    set lines [list "<!-- Generated by axtune/datasheet.tcl from make measure, the characterised Liberty and cells/$cell/sizing.csv, do not edit. -->" ""]
    lappend lines "# $cell" ""
    set summary {}
    foreach corner $corners {
        set row [dict get $rows $corner]
        lappend summary [format "%s at %s" \
            "sleep leakage [ratio [dict get $row leakage_a] [dict get $row hd_leakage_a]] and worst delay [ratio [dict get $row delay_s] [dict get $row hd_delay_s]]" $corner]
    }
    set row [dict get $rows [lindex $corners 0]]
    set site [axtune::template::get site_width]
    set tracks [expr {round([dict get $row width_um] / $site)}]
    set hd_tracks [expr {round([dict get $row hd_width_um] / $site)}]
    lappend lines "`[dict get $plan function]`, held against $neighbour." ""
    lappend lines "Against $neighbour: [join $summary {, }], in $tracks tracks against $hd_tracks." ""

    # PINS
    lappend lines "## Pins" "" "| pin | direction | [join [lmap corner $corners {format "%s (fF)" $corner}] { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"
    dict for {pin fields} [dict get $pins [lindex $corners 0]] {
        set values {}
        foreach corner $corners {
            if {![dict exists $pins $corner $pin]} {
                error "datasheet: pin $pin of $cell is not in the $corner Liberty"
            }
            if {[dict exists $pins $corner $pin capacitance]} {
                lappend values [scaled [dict get $pins $corner $pin capacitance] 1e3 %.2f]
            } else {
                lappend values "not given"
            }
        }
        lappend lines "| $pin | [dict get $fields direction] | [join $values { | }] |"
    }
    lappend lines ""

    # AREA
    lappend lines "## Area" "" "| | $cell | $neighbour | ratio |" "|---|---|---|---|"
    lappend lines "| width (um) | [format %.2f [dict get $row width_um]] | [format %.2f [dict get $row hd_width_um]] | [ratio [dict get $row width_um] [dict get $row hd_width_um]] |"
    lappend lines "| tracks of $site um | $tracks | $hd_tracks | |"
    lappend lines "| area (um2) | [format %.3f [dict get $row area_um2]] | [format %.3f [dict get $row hd_area_um2]] | [ratio [dict get $row area_um2] [dict get $row hd_area_um2]] |" ""

    # LEAKAGE
    lappend lines "## Sleep leakage" "" \
        "Each figure is that of the worst vector, the larger of the current drawn through VPWR and VPB and the current returned through VGND and VNB." ""
    lappend lines "| corner | $cell (pA) | its worst vector | $neighbour (pA) | its worst vector | ratio |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        set row [dict get $rows $corner]
        lappend lines "| $corner | [scaled [dict get $row leakage_a] 1e12 %.2f] | [dict get $row worst_vector] | [scaled [dict get $row hd_leakage_a] 1e12 %.2f] | [dict get $row hd_worst_vector] | [ratio [dict get $row leakage_a] [dict get $row hd_leakage_a]] |"
    }
    lappend lines ""

    # DELAY
    lappend lines "## Delay" "" \
        "Each arc is timed at 50 % with a 100 ps ramp and 10 fF per unit of drive, at its slowest side state. A disable time runs until the output has moved 10 % of the swing against 100 kohm to the other rail." ""
    lappend lines "| corner | arc | $cell (ps) | $neighbour (ps) | ratio |" "|---|---|---|---|---|"
    foreach corner $corners {
        set found 0
        foreach entry $arcs {
            lassign $entry arc_corner label delay hd_delay
            if {$arc_corner ne $corner} {
                continue
            }
            incr found
            lappend lines "| $corner | $label | [scaled $delay 1e12 %.1f] | [scaled $hd_delay 1e12 %.1f] | [ratio $delay $hd_delay] |"
        }
        if {!$found} {
            error "datasheet: the arc file of $cell has no arc at $corner"
        }
    }
    lappend lines ""

    # ENERGY
    lappend lines "## Energy" "" "The energy of one rise and one fall through [lindex [axtune::characterise::plan_inputs $plan] 0], less leakage and the load's C V^2." ""
    lappend lines "| corner | $cell (fJ) | $neighbour (fJ) | ratio |" "|---|---|---|---|"
    foreach corner $corners {
        set row [dict get $rows $corner]
        lappend lines "| $corner | [scaled [dict get $row energy_j] 1e15 %.2f] | [scaled [dict get $row hd_energy_j] 1e15 %.2f] | [ratio [dict get $row energy_j] [dict get $row hd_energy_j]] |"
    }
    lappend lines ""

    # SIZES
    lappend lines "## Sizes" ""
    set comments [dict get $record comments]
    lappend lines "Its sizing record says that it was [lindex $comments 0]." ""
    if {$chosen eq ""} {
        set sized [lindex [dict get $record rows] 0]
        lappend lines "It found no point within the area bound, so the cell keeps its starting sizes, which the table gives." ""
    } else {
        set sized $chosen
        lappend lines "The table gives the sizes that it chose, in round [dict get $chosen round] by the move [dict get $chosen move]." ""
    }
    lappend lines "| group | devices | W (um) | L (um) | fingers |" "|---|---|---|---|---|"
    dict for {group devices} [dict get $plan groups] {
        foreach field {w l fingers} {
            if {![dict exists $sized ${group}_$field]} {
                error "datasheet: the sizing record of $cell has no ${group}_$field"
            }
        }
        lappend lines "| $group | [join $devices {, }] | [format %.2f [dict get $sized ${group}_w]] | [format %.2f [dict get $sized ${group}_l]] | [dict get $sized ${group}_fingers] |"
    }
    lappend lines "" "!\[The sizing run at ss_100C_1v60\]($cell.svg)" ""
    set simulated 0
    foreach row [dict get $record rows] {
        incr simulated [expr {[dict get $row leak_ss_100C_1v60] ne ""}]
    }
    lappend lines "The plot shows every simulated point of the run at ss_100C_1v60, the delay bound, the hd neighbour at (1, 1) and the chosen point. The points that the generator refused or that lay over the area bound have no figures. The run lowers the larger of the two corners' leakage ratios, so a point may lie below the chosen one here and above it at tt_025C_1v80."
    if {$simulated} {
        lappend lines "" "$simulated of the run's [llength [dict get $record rows]] points were simulated." ""
    } else {
        lappend lines "" "None of the run's [llength [dict get $record rows]] points was simulated, so the plot shows only the bound and the hd neighbour." ""
    }

    # SOURCE
    lappend lines "## Source" "" \
        "The figures come from `make measure` and the characterised Liberty of the cells in the commit that holds this page, all on the netlists of `signoff extract`, as the README's Measurement section describes."
    return $lines
}

proc axtune::datasheet::ratio {value reference} {
    return [format %.3f [expr {$value / $reference}]]
}

# PLOT

# The gnuplot script of the sizing run at the slow corner, with the output
# left to the caller. The axes are set here, since gnuplot warns on a range
# of one point.
proc axtune::datasheet::plot_script {cell neighbour record chosen disagreement} {
    variable slow
    if {![dict exists $disagreement $slow]} {
        error "datasheet: cells/$cell/cell.tcl gives no delay disagreement at $slow"
    }
    set bound [axtune::size::bound [dict get $disagreement $slow]]
    set feasible {}
    set infeasible {}
    foreach row [dict get $record rows] {
        set leak [dict get $row leak_$slow]
        set delay [dict get $row delay_$slow]
        if {$leak eq "" || $delay eq ""} {
            continue
        }
        if {[dict get $row verdict] eq "feasible"} {
            lappend feasible "$delay $leak"
        } else {
            lappend infeasible "$delay $leak"
        }
    }
    set xs [list 1.0 $bound]
    set ys [list 1.0]
    foreach point [concat $feasible $infeasible] {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    set x_low [expr {floor([min {*}$xs] * 10 - 0.5) / 10.0}]
    set x_high [expr {ceil([max {*}$xs] * 10 + 0.5) / 10.0}]
    set y_low [expr {max(0.0, floor([min {*}$ys] * 10 - 0.5) / 10.0)}]
    set y_high [expr {ceil([max {*}$ys] * 10 + 0.5) / 10.0}]

    set lines [list "set terminal svg size 640,480 font \"sans,12\" noenhanced" \
        "set title \"$cell sizing run at $slow\"" \
        "set xlabel \"delay ratio against $neighbour\"" "set ylabel \"sleep leakage ratio against $neighbour\"" \
        "set xrange \[$x_low:$x_high\]" "set yrange \[$y_low:$y_high\]" "set grid" "set key top left" \
        [format "set arrow from %.5f, graph 0 to %.5f, graph 1 nohead dashtype 2 linecolor rgb \"#c00000\"" $bound $bound] \
        [format "set label \"delay bound %.4f\" at %.5f, graph 0.05 right offset -0.5,0 textcolor rgb \"#c00000\"" $bound $bound]]
    set plots {}
    foreach {name points style} [list infeasible $infeasible "points pointtype 1 linecolor rgb \"#909090\" title \"infeasible\"" \
            feasible $feasible "points pointtype 7 pointsize 0.6 linecolor rgb \"#0060c0\" title \"feasible\""] {
        if {[llength $points]} {
            lappend lines "\$$name << EOD" {*}$points EOD
            lappend plots "\$$name using 1:2 with $style"
        }
    }
    if {$chosen ne ""} {
        lappend lines "\$chosen << EOD" "[dict get $chosen delay_$slow] [dict get $chosen leak_$slow]" EOD
        lappend plots "\$chosen using 1:2 with points pointtype 6 pointsize 2 linewidth 2 linecolor rgb \"#008000\" title \"chosen\""
    }
    lappend lines "\$neighbour << EOD" "1.0 1.0" EOD
    lappend plots "\$neighbour using 1:2 with points pointtype 5 pointsize 1.2 linecolor rgb \"#000000\" title \"$neighbour\""
    lappend lines "plot [join $plots {, }]"
    return [join $lines \n]\n
}

# WRITE

# Writes CELL.md and CELL.svg into folder from the measure files, both
# Liberty files and the sizing record. Nothing is written unless every input
# reads and gnuplot draws the plot.
proc axtune::datasheet::write {root cell measure_folder liberty_folder folder} {
    variable corners
    set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
    set neighbour [axtune::measure::neighbour $cell]
    set rows [axtune::measure::read_csv [file join $measure_folder $cell.csv]]
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "datasheet: [file join $measure_folder $cell.csv] has no row at $corner"
        }
    }
    set arcs [axtune::measure::read_arcs [file join $measure_folder ${cell}_arcs.csv]]
    set pins [dict create]
    foreach corner $corners {
        dict set pins $corner [liberty_pins [file join $liberty_folder axtune__$corner.lib] $cell]
    }
    set record [read_record [file join $root cells $cell sizing.csv]]
    set chosen [chosen $record]
    set lines [page $cell $plan $neighbour $rows $arcs $pins $record $chosen]
    set script [plot_script $cell $neighbour $record $chosen [dict get $plan delay_disagreement]]

    # PLOT
    file mkdir $folder
    set part [file join $folder $cell.svg.part]
    set script_path [file join $folder $cell.gnuplot]
    set channel [open $script_path w]
    puts $channel "set output \"[file normalize $part]\""
    puts -nonewline $channel $script
    close $channel
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        file delete $part
        error "datasheet: gnuplot failed on $script_path: $message"
    }
    set channel [open $part]
    set svg [split [read $channel] \n]
    close $channel
    if {![string match "<?xml *" [lindex $svg 0]]} {
        file delete $part
        error "datasheet: gnuplot wrote no SVG for $cell"
    }
    set svg [linsert $svg 1 "<!-- Generated by axtune/datasheet.tcl with gnuplot from cells/$cell/sizing.csv, do not edit. -->"]

    # PAGE
    set channel [open $part w]
    puts -nonewline $channel [join $svg \n]
    close $channel
    set channel [open [file join $folder $cell.md.part] w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $part [file join $folder $cell.svg]
    file rename -force [file join $folder $cell.md.part] [file join $folder $cell.md]
}
