namespace eval axtune::characterise {
    namespace path {::tcl::mathfunc}
}

# CORNERS

# Process, supply and temperature from a corner name such as tt_025C_1v80.
proc axtune::characterise::corner {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process minus degrees volts fraction]} {
        error "characterise: corner '$name' is not PROCESS_TEMPERATUREC_VOLTAGE, such as tt_025C_1v80"
    }
    set temperature [expr {[scan $degrees %d] * ($minus eq "n" ? -1 : 1)}]
    set vdd [expr {double("$volts.$fraction")}]
    return [dict create name $name process $process vdd $vdd temperature $temperature]
}

# A corner whose name reads and whose process the kit's combined library
# has a section for, checked before any job runs, so that a wrong name
# writes nothing.
proc axtune::characterise::checked_corner {name {library ""}} {
    set corner [corner $name]
    models [dict get $corner process] $library
    return $corner
}

# Drive strength from the cell name's last part, as in the kit.
proc axtune::characterise::drive {cell} {
    if {![regexp {_([0-9]+)$} $cell -> strength] || $strength == 0} {
        error "characterise: cell '$cell' has no drive strength at the end of its name"
    }
    return [scan $strength %d]
}

# ARCS

# The timing arcs of a cell. Each arc is a dict: pin, kind (combinational,
# three_state_enable or three_state_disable), sense (positive_unate or
# negative_unate), when (a Liberty condition over the other inputs, "" for
# none), and edges, a dict from the output's table (rise or fall) to the
# input's edge and the side vectors that give that table.
proc axtune::characterise::arcs {function inputs} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set groups [dict create]
        foreach side [axtune::function::vectors $others] {
            set low [axtune::function::output $function [dict merge $side [list $pin 0]]]
            set high [axtune::function::output $function [dict merge $side [list $pin 1]]]
            if {$low eq $high} {
                continue
            }
            if {$low ne "z" && $high ne "z"} {
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                set key [list combinational $sense]
                set rising [expr {$high ? "rise" : "fall"}]
                set falling [expr {$high ? "fall" : "rise"}]
                Add groups $key vectors $side
                Add groups $key rise [list $rising $side]
                Add groups $key fall [list $falling $side]
                continue
            }
            # One level drives the output and the other leaves it at z.
            set driving [expr {$low eq "z" ? 1 : 0}]
            set level [expr {$driving ? $high : $low}]
            set to_driving [expr {$driving ? "rise" : "fall"}]
            set from_driving [expr {$driving ? "fall" : "rise"}]
            set key [list three_state_enable [expr {$driving ? "positive_unate" : "negative_unate"}]]
            Add groups $key vectors $side
            Add groups $key [expr {$level ? "rise" : "fall"}] [list $to_driving $side]
            # A disable arc's rise table is 0 to z and its fall table 1 to z.
            set key [list three_state_disable [expr {$driving ? "negative_unate" : "positive_unate"}]]
            Add groups $key vectors $side
            Add groups $key [expr {$level ? "fall" : "rise"}] [list $from_driving $side]
        }
        foreach key [lsort [dict keys $groups]] {
            lassign $key kind sense
            set group [dict get $groups $key]
            set when ""
            if {$kind eq "combinational"} {
                set all [llength [axtune::function::vectors $others]]
                if {[llength [dict get $group vectors]] < $all} {
                    set when [axtune::function::condition $others [dict get $group vectors]]
                }
            }
            set edges [dict create]
            foreach table {rise fall} {
                if {![dict exists $group $table]} {
                    continue
                }
                set input_edges [lsort -unique [lmap entry [dict get $group $table] {lindex $entry 0}]]
                if {[llength $input_edges] != 1} {
                    error "characterise: the $table table of $pin ($kind $sense) needs both input edges"
                }
                dict set edges $table [dict create input [lindex $input_edges 0] \
                    sides [lmap entry [dict get $group $table] {lindex $entry 1}]]
            }
            lappend arcs [dict create pin $pin kind $kind sense $sense when $when edges $edges]
        }
    }
    return $arcs
}

# Appends a value to the list under key and field of a nested dict.
proc axtune::characterise::Add {dictName key field value} {
    upvar 1 $dictName groups
    set list {}
    if {[dict exists $groups $key $field]} {
        set list [dict get $groups $key $field]
    }
    lappend list $value
    dict set groups $key $field $list
}

# The jobs of one cell, each one ngspice process: one per arc, then the
# input capacitances, the leakage, and for a three-state output its
# capacitance and the leakage with the output held.
proc axtune::characterise::jobs {function inputs} {
    set jobs {}
    set index 0
    foreach arc [arcs $function $inputs] {
        lappend jobs [list arc $index [dict get $arc pin]_[dict get $arc kind]_[dict get $arc sense]]
        incr index
    }
    lappend jobs {capacitance {} capacitance} {leakage {} leakage}
    if {[dict get $function enable] ne ""} {
        lappend jobs {output_capacitance {} output_capacitance} {held_leakage {} held_leakage}
    }
    return $jobs
}

# DECKS

# The model lines of one process corner: the section of the kit's combined
# library with its paths made whole, less the legacy discrete models (RF,
# vpp caps, SONOS and SRAM). No cell uses those, and reading them took six
# of the seven seconds of every ngspice start. The FET models and their
# parameters are the section's own, so a bench gives the same figures.
proc axtune::characterise::models {process {library ""}} {
    variable model_lines
    global env
    if {$library eq ""} {
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {[info exists model_lines($library,$process)]} {
        return $model_lines($library,$process)
    }
    if {![file exists $library]} {
        error "characterise: no model library $library"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $library]]
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} {
            set inside 0
            break
        }
        if {$first eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            if {[regexp {^(corners|rescap)/} $path]} {
                continue
            }
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $folder $path]
            }
            lappend lines ".include \"$path\""
        } elseif {$first eq ".param"} {
            lappend lines [string trim $line]
        } elseif {[llength $words] && ![string match {\**} $first]} {
            error "characterise: section $process of $library has a line that the bench does not read: [string trim $line]"
        }
    }
    if {!$found} {
        error "characterise: $library has no section $process"
    }
    if {$inside} {
        error "characterise: section $process of $library has no .endl"
    }
    if {![llength [lsearch -all -regexp $lines {models_fet\.spice"$}]]} {
        error "characterise: section $process of $library includes no FET models"
    }
    set model_lines($library,$process) $lines
    return $lines
}

# The options of every bench of ours: gmin and abstol for leakage.
proc axtune::characterise::options {} {
    return ".options gmin=[axtune::template::get gmin] abstol=[axtune::template::get abstol]"
}

# The bench around the extracted cell: a supply per rail, with VPB on VPWR
# and VNB on VGND as the taps tie them, and a PWL source on every input.
proc axtune::characterise::deck {cell ports corner netlist inputs output extra} {
    global env
    set vdd [dict get $corner vdd]
    set lines [list "* $cell at [dict get $corner name]"]
    lappend lines {*}[models [dict get $corner process]]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines [options]
    lappend lines ".temp [dict get $corner temperature]"
    lappend lines "v_pwr VPWR 0 $vdd" "v_gnd VGND 0 0"
    foreach pin $inputs {
        lappend lines "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPB {lappend nodes VPWR}
            VNB {lappend nodes VGND}
            default {lappend nodes $port}
        }
    }
    lappend lines "x_cell $nodes $cell"
    lappend lines {*}$extra
    lappend lines .end
    return [join $lines \n]\n
}

# The ports of the subcircuit in the extracted netlist, in its order.
proc axtune::characterise::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "characterise: no extracted netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "characterise: $netlist has no subcircuit $cell"
}

# NGSPICE SESSION

# Starts ngspice on a deck in its folder, with the kit's init and one thread.
proc axtune::characterise::open_session {folder deck_text} {
    global env
    file mkdir $folder
    set init [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file exists $init]} {
        error "characterise: no ngspice init at $init"
    }
    set channel [open $init]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel "$text\nset num_threads=1\n"
    close $channel
    set channel [open [file join $folder bench.sp] w]
    puts -nonewline $channel $deck_text
    close $channel
    set saved [pwd]
    cd $folder
    set status [catch {open "|ngspice -p bench.sp 2>@1" r+} session]
    cd $saved
    if {$status} {
        error "characterise: cannot start ngspice: $session"
    }
    fconfigure $session -buffering line
    if {[catch {command $session "echo ready"} lines]} {
        close_session $session
        error "characterise: ngspice could not read the bench in $folder: $lines"
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*error|could not find|unknown subckt|fatal} $line]} {
            close_session $session
            error "characterise: ngspice could not read the bench in $folder: $line"
        }
    }
    return $session
}

# Sends one command and returns its output lines. The marker is matched as a
# whole line, because ngspice echoes each command after its prompt. An error
# that ngspice reports, such as an alter of a device that does not exist,
# fails the command.
proc axtune::characterise::command {session text} {
    puts $session $text
    puts $session "echo @@end"
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            error "characterise: ngspice ended during '$text': [join [lrange $lines end-5 end] { | }]"
        }
        if {$line eq "@@end"} {
            break
        }
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "characterise: ngspice refused '$text': $line"
        }
    }
    return $lines
}

proc axtune::characterise::close_session {session} {
    catch {puts $session quit}
    catch {close $session}
}

# Reads 'name = value' from the output of meas or print. A missing, failed
# or garbled result is an error, never a zero.
proc axtune::characterise::result {lines name} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $line -> value]} {
            if {![is_number $value]} {
                error "characterise: $name is '$value', not a number"
            }
            return [expr {double($value)}]
        }
    }
    error "characterise: no value of $name in the ngspice output: [join [lrange $lines end-3 end] { | }]"
}

# A finite number; Tcl reads nan and inf as doubles too.
proc axtune::characterise::is_number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 1.0}} product]
        && $product == $product && abs($product) < 1e300}]
}

proc axtune::characterise::measure {session text name} {
    return [result [command $session "meas tran $name $text"] $name]
}

# SOURCES

proc axtune::characterise::set_level {session pin level vdd} {
    set volts [expr {$level ? $vdd : 0}]
    command $session "alter @v_$pin\[pwl\] = \[ 0 $volts 1 $volts \]"
}

# A straight ramp whose 20 % to 80 % time is the transition.
proc axtune::characterise::set_ramp {session pin edge start transition vdd} {
    set full [expr {$transition / 0.6}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    command $session "alter @v_$pin\[pwl\] = \[ 0 $from [format %.6g $start] $from [format %.6g [expr {$start + $full}]] $to 1 $to \]"
}

# A transient to stop, with a step of a transient_steps-th of it, or 1 ps at
# least.
proc axtune::characterise::run_transient {session stop} {
    set step [format %.4g [expr {max(1e-12, $stop / double([axtune::template::get transient_steps]))}]]
    command $session "tran $step [format %.6g $stop] 0 $step"
}

proc axtune::characterise::side_levels {session side vdd} {
    dict for {pin level} $side {
        set_level $session $pin $level $vdd
    }
}

# Runs a transient long enough for the output to settle at its final rail,
# doubling the time up to settle_tries times.
proc axtune::characterise::transient {session output final start transition load vdd} {
    set settle [expr {[axtune::template::get settle_ns] * 1e-9 + $load * [axtune::template::get settle_per_farad]}]
    for {set try 0} {$try < [axtune::template::get settle_tries]} {incr try} {
        set stop [expr {$start + $transition / 0.6 + $settle}]
        run_transient $session $stop
        set end [measure $session "find v($output) at=[format %.6g [expr {$stop * 0.999}]]" end_level]
        if {[settled $end $final $vdd]} {
            return $stop
        }
        set settle [expr {$settle * 2}]
    }
    error "characterise: $output did not settle at [expr {$final ? "the supply" : "ground"}] within [format %.3g $stop] s"
}

# An output has settled within 2 % of the swing from its final rail.
proc axtune::characterise::settled {level final vdd} {
    return [expr {abs($level - $final * $vdd) < 0.02 * $vdd}]
}

# POINTS

# One delay, transition and energy point of an arc table.
proc axtune::characterise::point {session setup arc table side transition load} {
    set vdd [dict get $setup vdd]
    set output [dict get $setup output]
    set pin [dict get $arc pin]
    set kind [dict get $arc kind]
    set input_edge [dict get $arc edges $table input]
    set start [expr {[axtune::template::get edge_start_ns] * 1e-9}]
    side_levels $session $side $vdd
    command $session "alter c_load $load"
    if {$kind eq "three_state_enable"} {
        command $session "alter v_hold dc [expr {$table eq "rise" ? 0 : $vdd}]"
    }
    if {$kind eq "three_state_disable"} {
        command $session "alter v_pull dc [expr {$table eq "rise" ? $vdd : 0}]"
        return [disable_point $session $setup $pin $input_edge $table $start $transition $load]
    }
    set_ramp $session $pin $input_edge $start $transition $vdd
    set final [expr {$table eq "rise" ? 1 : 0}]
    set stop [transient $session $output $final $start $transition $load $vdd]
    set half [expr {$vdd / 2}]
    set low [expr {[axtune::template::get slew_low] * $vdd}]
    set high [expr {[axtune::template::get slew_high] * $vdd}]
    set delay [measure $session "trig v($pin) val=$half $input_edge=1 targ v($output) val=$half $table=1" delay]
    if {$table eq "rise"} {
        set slew [measure $session "trig v($output) val=$low rise=1 targ v($output) val=$high rise=1" slew]
    } else {
        set slew [measure $session "trig v($output) val=$high fall=1 targ v($output) val=$low fall=1" slew]
    }
    set charge [expr {-[measure $session "integ i(v_pwr) from=0 to=[format %.6g [expr {$stop * 0.999}]]" charge]}]
    set before [expr {-[measure $session "find i(v_pwr) at=[format %.6g [expr {$start / 2}]]" before]}]
    set after [expr {-[measure $session "find i(v_pwr) at=[format %.6g [expr {$stop * 0.999}]]" after]}]
    set energy [expr {$vdd * ($charge - ($before + $after) / 2 * $stop)}]
    if {$table eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return [dict create delay $delay transition $slew energy $energy]
}

# A disable point runs from the enable's 50 % crossing until the output has
# moved a tenth of the swing from where it stood towards the other rail,
# which a 100 kohm resistor pulls it to.
proc axtune::characterise::disable_point {session setup pin input_edge table start transition load} {
    set vdd [dict get $setup vdd]
    set output [dict get $setup output]
    set_ramp $session $pin $input_edge $start $transition $vdd
    set stop [expr {$start + $transition / 0.6 + [axtune::template::get disable_time_constants] \
        * [axtune::template::get disable_resistance] * $load + [axtune::template::get settle_ns] * 1e-9}]
    run_transient $session $stop
    set level [measure $session "find v($output) at=[format %.6g $start]" level]
    set share [axtune::template::get disable_share]
    if {$table eq "rise"} {
        set target [expr {$level + $share * $vdd}]
        set direction rise
    } else {
        set target [expr {$level - $share * $vdd}]
        set direction fall
    }
    set delay [measure $session "trig v($pin) val=[expr {$vdd / 2}] $input_edge=1 targ v($output) val=$target $direction=1" delay]
    return [dict create delay $delay]
}

# SIDE STATE

# Of the side vectors that a table allows, the slowest: the largest sum of
# delays at the table's centre and four corners. The first wins a tie.
proc axtune::characterise::slowest {delays_by_side} {
    set best ""
    dict for {side delays} $delays_by_side {
        set sum [tcl::mathop::+ {*}$delays]
        if {$best eq "" || $sum > $best_sum} {
            set best $side
            set best_sum $sum
        }
    }
    if {$best eq ""} {
        error "characterise: no side vector to choose from"
    }
    return $best
}

# How far a simulated midpoint misses the straight line between its two
# neighbours, as a multiple of the bend limit: the larger of bend_share of
# the value and bend_seconds. Above 1 the midpoint goes into the index.
proc axtune::characterise::bend {left right share simulated} {
    set line [expr {$left + $share * ($right - $left)}]
    set limit [max [expr {[axtune::template::get bend_share] * abs($simulated)}] [axtune::template::get bend_seconds]]
    return [expr {abs($simulated - $line) / $limit}]
}

proc axtune::characterise::probe_points {transitions loads} {
    set middle_t [lindex $transitions [expr {[llength $transitions] / 2}]]
    set middle_l [lindex $loads [expr {[llength $loads] / 2}]]
    return [list [list $middle_t $middle_l] \
        [list [lindex $transitions 0] [lindex $loads 0]] [list [lindex $transitions 0] [lindex $loads end]] \
        [list [lindex $transitions end] [lindex $loads 0]] [list [lindex $transitions end] [lindex $loads end]]]
}

# TABLES

# A whole table at the slowest side vector, with extra index points where a
# table bends: a midpoint goes in where the straight line between its two
# neighbours misses the simulated value by more than the bend limit, at most
# extra_points times on each axis.
proc axtune::characterise::table {session setup arc table transitions loads} {
    set sides [dict get $arc edges $table sides]
    set side [lindex $sides 0]
    if {[llength $sides] > 1} {
        set delays [dict create]
        foreach candidate $sides {
            foreach probe [probe_points $transitions $loads] {
                dict lappend delays $candidate [dict get [point $session $setup $arc $table $candidate {*}$probe] delay]
            }
        }
        set side [slowest $delays]
    }
    set values [dict create]
    foreach transition $transitions {
        foreach load $loads {
            dict set values [list $transition $load] [point $session $setup $arc $table $side $transition $load]
        }
    }
    foreach axis {transition load} {
        for {set added 0} {$added < [axtune::template::get extra_points]} {incr added} {
            set middle_t [lindex $transitions [expr {[llength $transitions] / 2}]]
            set middle_l [lindex $loads [expr {[llength $loads] / 2}]]
            set index [expr {$axis eq "transition" ? $transitions : $loads}]
            set worst 0
            set insert ""
            foreach left [lrange $index 0 end-1] right [lrange $index 1 end] {
                set middle [expr {sqrt($left * $right)}]
                if {$axis eq "transition"} {
                    set at_left [list $left $middle_l]
                    set at_right [list $right $middle_l]
                    set probe [list $middle $middle_l]
                } else {
                    set at_left [list $middle_t $left]
                    set at_right [list $middle_t $right]
                    set probe [list $middle_t $middle]
                }
                set simulated [point $session $setup $arc $table $side {*}$probe]
                set share [expr {($middle - $left) / ($right - $left)}]
                foreach figure [dict keys $simulated] {
                    if {$figure eq "energy"} {
                        continue
                    }
                    set ratio [bend [dict get $values $at_left $figure] [dict get $values $at_right $figure] \
                        $share [dict get $simulated $figure]]
                    if {$ratio > 1 && $ratio > $worst} {
                        set worst $ratio
                        set insert $middle
                    }
                }
            }
            if {$insert eq ""} {
                break
            }
            if {$axis eq "transition"} {
                set transitions [lsort -real [concat $transitions [list $insert]]]
                foreach load $loads {
                    dict set values [list $insert $load] [point $session $setup $arc $table $side $insert $load]
                }
            } else {
                set loads [lsort -real [concat $loads [list $insert]]]
                foreach transition $transitions {
                    dict set values [list $transition $insert] [point $session $setup $arc $table $side $transition $insert]
                }
            }
        }
    }
    set figures [dict create]
    foreach figure [dict keys [dict get $values [list [lindex $transitions 0] [lindex $loads 0]]]] {
        set rows {}
        foreach transition $transitions {
            set row {}
            foreach load $loads {
                lappend row [dict get $values [list $transition $load] $figure]
            }
            lappend rows $row
        }
        dict set figures $figure $rows
    }
    return [dict create side $side transitions $transitions loads $loads figures $figures]
}

# CAPACITANCE AND LEAKAGE

# Charge over swing for each input edge, the largest over the side vectors.
proc axtune::characterise::input_capacitance {session setup inputs} {
    set vdd [dict get $setup vdd]
    set start [expr {[axtune::template::get edge_start_ns] * 1e-9}]
    set transition [axtune::template::get capacitance_transition]
    set result [dict create]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach edge {rise fall} {
            set largest 0
            foreach side [axtune::function::vectors $others] {
                side_levels $session $side $vdd
                set_ramp $session $pin $edge $start $transition $vdd
                set stop [expr {$start + $transition / 0.6 + [axtune::template::get settle_ns] * 1e-9}]
                run_transient $session $stop
                set charge [measure $session "integ i(v_$pin) from=0 to=[format %.6g [expr {$stop * 0.999}]]" charge]
                set largest [max $largest [expr {abs($charge) / $vdd}]]
            }
            dict set result $pin $edge $largest
        }
        set_level $session $pin 0 $vdd
    }
    return $result
}

# A three-state output's capacitance, with the driver off, from a ramp on
# the output itself.
proc axtune::characterise::output_capacitance {session setup function inputs} {
    set vdd [dict get $setup vdd]
    set output [dict get $setup output]
    set start [expr {[axtune::template::get edge_start_ns] * 1e-9}]
    set transition [axtune::template::get capacitance_transition]
    set largest 0
    foreach vector [axtune::function::vectors $inputs] {
        if {[axtune::function::output $function $vector] ne "z"} {
            continue
        }
        side_levels $session $vector $vdd
        foreach edge {rise fall} {
            set_ramp $session $output $edge $start $transition $vdd
            set stop [expr {$start + $transition / 0.6 + [axtune::template::get settle_ns] * 1e-9}]
            run_transient $session $stop
            set charge [measure $session "integ i(v_$output) from=0 to=[format %.6g [expr {$stop * 0.999}]]" charge]
            set largest [max $largest [expr {abs($charge) / $vdd}]]
        }
    }
    return $largest
}

# The leakage of one vector is the larger of the current drawn from VPWR
# and VPB together and the current returned through VGND and VNB together.
proc axtune::characterise::vector_leakage {drawn returned} {
    return [max $drawn $returned]
}

# The cell's leakage is that of its worst vector.
proc axtune::characterise::worst_leakage {by_vector} {
    if {![dict size $by_vector]} {
        error "characterise: no leakage figures to reduce"
    }
    set worst ""
    dict for {vector current} $by_vector {
        if {![is_number $current]} {
            error "characterise: leakage of $vector is '$current', not a number"
        }
        if {$worst eq "" || $current > [dict get $by_vector $worst]} {
            set worst $vector
        }
    }
    return [list $worst [dict get $by_vector $worst]]
}

proc axtune::characterise::supply_currents {session} {
    set lines [command $session "op"]
    set lines [concat $lines [command $session "print i(v_pwr) i(v_gnd)"]]
    return [list [expr {-[result $lines i(v_pwr)]}] [result $lines i(v_gnd)]]
}

# Leakage of every vector. With held false these are the vectors whose
# output is driven, with the output free. With held true they are the vectors
# with the driver off, with the output held at 0 and at 1 by an ideal source,
# and the larger of the two counts.
proc axtune::characterise::leakage {session setup function inputs held} {
    set vdd [dict get $setup vdd]
    set output [dict get $setup output]
    set result [dict create]
    foreach vector [axtune::function::vectors $inputs] {
        if {([axtune::function::output $function $vector] eq "z") != $held} {
            continue
        }
        side_levels $session $vector $vdd
        set currents {}
        foreach level [expr {$held ? {0 1} : {free}}] {
            if {$level ne "free"} {
                set_level $session $output $level $vdd
            }
            lappend currents [vector_leakage {*}[supply_currents $session]]
        }
        dict set result $vector [max {*}$currents]
    }
    return $result
}

# JOBS

# The load of an arc's bench, and for a three-state arc the switch that holds
# the output at the opposite rail until just before an enable edge, or the
# resistor that pulls it there after a disable edge.
proc axtune::characterise::arc_extras {arc output load} {
    set extra [list "c_load $output 0 $load"]
    switch -- [dict get $arc kind] {
        three_state_enable {
            lappend extra "s_hold $output hold_node release 0 hold_switch" "v_hold hold_node 0 dc 0" \
                "v_release release 0 pwl(0 1 [axtune::template::get release_ns]n 1 [expr {[axtune::template::get release_ns] + 0.01}]n 0)" \
                ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"
        }
        three_state_disable {
            lappend extra "r_pull $output pull_node [axtune::template::get disable_resistance]" "v_pull pull_node 0 dc 0"
        }
    }
    return $extra
}

# Writes a job's result file whole, or not at all.
proc axtune::characterise::write_result {out_path result} {
    set channel [open $out_path.part w]
    puts $channel $result
    close $channel
    file rename -force $out_path.part $out_path
}

# Runs one job and writes its result as a Tcl dict.
proc axtune::characterise::run_job {cell corner_name plan_path netlist folder job_name out_path} {
    set corner [corner $corner_name]
    set plan [axtune::netlist::read_plan $plan_path]
    set function [axtune::function::parse [dict get $plan function]]
    set inputs [plan_inputs $plan]
    set output [dict get $function output]
    set vdd [dict get $corner vdd]
    set drive [drive $cell]
    set setup [dict create vdd $vdd output $output]
    set ports [ports $netlist $cell]
    set job ""
    foreach candidate [jobs $function $inputs] {
        if {[lindex $candidate 2] eq $job_name} {
            set job $candidate
        }
    }
    if {$job eq ""} {
        error "characterise: $cell has no job $job_name"
    }
    lassign $job kind index
    set nominal [expr {[axtune::template::get nominal_load] * 1e-12 * $drive}]
    set loads [lmap load [axtune::template::get loads] {expr {$load * 1e-12 * $drive}}]
    set transitions [lmap transition [axtune::template::get transitions] {expr {$transition * 1e-9}}]
    set extra {}
    set bench_inputs $inputs
    switch -- $kind {
        arc {
            set arc [lindex [arcs $function $inputs] $index]
            set extra [arc_extras $arc $output $nominal]
        }
        output_capacitance - held_leakage {
            lappend bench_inputs $output
        }
    }
    set session [open_session $folder [deck $cell $ports $corner $netlist $bench_inputs $output $extra]]
    set status [catch {
        switch -- $kind {
            arc {
                set tables [dict create]
                foreach table [dict keys [dict get $arc edges]] {
                    dict set tables $table [table $session $setup $arc $table $transitions $loads]
                }
                set result [dict create arc $arc tables $tables]
            }
            capacitance {
                set result [input_capacitance $session $setup $inputs]
            }
            output_capacitance {
                set result [output_capacitance $session $setup $function $inputs]
            }
            leakage {
                set result [leakage $session $setup $function $inputs 0]
            }
            held_leakage {
                set result [leakage $session $setup $function $inputs 1]
            }
        }
    } message options]
    close_session $session
    if {$status} {
        return -options $options $message
    }
    write_result $out_path [list cell $cell corner $corner_name job $job_name result $result]
}

proc axtune::characterise::plan_inputs {plan} {
    set inputs {}
    dict for {pin attributes} [dict get $plan pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# Reads a job's result file, which must name the job and hold a result.
proc axtune::characterise::read_result {path} {
    if {![file exists $path]} {
        error "characterise: no result $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || ![dict exists $text result] || ![dict exists $text job]} {
        error "characterise: $path is not a job result"
    }
    return $text
}

# RUNS

# Runs every job of the cells at one corner, at most limit at a time, and
# returns a dict from cell to job name to its result and CPU seconds.
proc axtune::characterise::run_all {root corner_name cells limit} {
    set queue {}
    foreach cell $cells {
        set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
        set function [axtune::function::parse [dict get $plan function]]
        foreach job [jobs $function [plan_inputs $plan]] {
            set name [lindex $job 2]
            set folder [file join $root build characterise $corner_name $cell $name]
            lappend queue [list [list $cell $name] $cell/$corner_name/$name $folder \
                [list tclsh [file join $root axtune axtune.tcl] job $cell $corner_name $name $folder]]
        }
    }
    set results [dict create]
    dict for {key entry} [run_jobs $root $queue $limit] {
        dict set results {*}$key $entry
    }
    return $results
}

# Runs a queue of jobs, each {key label folder command}, at most limit at a
# time, each in its own emptied folder under the stage timer, and returns a
# dict from key to the job's result and CPU seconds. The command writes its
# result to result.tcl in its folder. A job that fails stops the run once
# the running ones have ended.
proc axtune::characterise::run_jobs {root queue limit} {
    variable running
    variable finished
    set running 0
    set finished {}
    set failures {}
    set results [dict create]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit && ![llength $failures]} {
            set queue [lassign $queue next]
            lassign $next key label folder command
            file delete -force $folder
            file mkdir $folder
            set channel [open "|[list python3 [file join $root flow stage.py] $label {*}$command] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list axtune::characterise::Collect $channel $key $label $folder]
            incr running
        }
        vwait axtune::characterise::finished
        foreach entry $finished {
            lassign $entry key label folder status output
            if {$status} {
                lappend failures "$label: [string trim $output]"
                continue
            }
            if {![regexp {cpu ([0-9.]+) s} $output -> cpu]} {
                lappend failures "$label: no CPU time in '[string trim $output]'"
                continue
            }
            if {[catch {dict get [read_result [file join $folder result.tcl]] result} result]} {
                lappend failures "$label: $result"
                continue
            }
            dict set results $key [dict create result $result cpu $cpu]
        }
        set finished {}
    }
    if {[llength $failures]} {
        error "characterise: [join $failures "\n"]"
    }
    return $results
}

proc axtune::characterise::Collect {channel key label folder} {
    variable running
    variable finished
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    lappend finished [list $key $label $folder $status $output($channel)]
    unset output($channel)
    incr running -1
}
