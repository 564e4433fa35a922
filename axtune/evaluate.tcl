namespace eval axtune::evaluate {
    namespace path {::tcl::mathfunc}
    variable evaluations 0
    variable cpu_seconds 0.0
    # A resistor taken out of the bench is altered to this, which passes
    # 1.8 fA at 1.8 V, a thousandth of the smallest off current measured.
    variable open_ohms 1e15
    # Evaluation folders by point, for timing a point again on its layout.
    variable folders [dict create]
}

# SCHEMATIC SIZES

# The device blocks of an xschem schematic: device name to the start and end
# of its property text.
proc axtune::evaluate::device_blocks {text} {
    set blocks [dict create]
    foreach {device symbol range} [Devices $text] {
        dict set blocks $device $range
    }
    return $blocks
}

# Device name to the symbol of each device.
proc axtune::evaluate::device_symbols {text} {
    set symbols [dict create]
    foreach {device symbol range} [Devices $text] {
        dict set symbols $device $symbol
    }
    return $symbols
}

# Each device of the schematic as name, symbol and the range of its
# property text.
proc axtune::evaluate::Devices {text} {
    set pattern {C \{sky130_fd_pr/([a-z0-9_]+)\.sym\}[^\{\n]*\{name=([A-Za-z0-9_]+)\n([^\}]*)\}}
    set devices {}
    set start 0
    while {[regexp -start $start -indices $pattern $text whole symbol name body]} {
        lappend devices [string range $text {*}$name] [string range $text {*}$symbol] $body
        set start [expr {[lindex $whole 1] + 1}]
    }
    return $devices
}

proc axtune::evaluate::property {text range key} {
    set body [string range $text {*}$range]
    if {![regexp "(?n)^$key=(\\S+)\$" $body -> value]} {
        error "size: a device has no $key"
    }
    return $value
}

# The device type of a group, from the symbol of its first device.
proc axtune::evaluate::group_type {text devices} {
    set symbols [device_symbols $text]
    set device [lindex $devices 0]
    if {![dict exists $symbols $device]} {
        error "size: the schematic has no device $device"
    }
    set symbol [dict get $symbols $device]
    switch -glob -- $symbol {
        nfet* {return nfet}
        pfet* {return pfet}
    }
    error "size: device $device is a $symbol, not a MOSFET"
}

# The sizes of each group in the schematic, as group to {w W l L fingers N},
# W the total width. Every device of a group must have the same sizes.
proc axtune::evaluate::schematic_sizes {text groups} {
    set blocks [device_blocks $text]
    set point [dict create]
    dict for {group devices} $groups {
        set sizes ""
        foreach device $devices {
            if {![dict exists $blocks $device]} {
                error "size: the schematic has no device $device of group $group"
            }
            set range [dict get $blocks $device]
            set these [dict create w [property $text $range W] l [property $text $range L] fingers [property $text $range nf]]
            if {$sizes ne "" && $these ne $sizes} {
                error "size: group $group has $device at [list $these] and another device at [list $sizes]"
            }
            set sizes $these
        }
        dict set point $group $sizes
    }
    return $point
}

# The schematic with each group's devices at the point's sizes.
proc axtune::evaluate::write_schematic {text groups point} {
    dict for {group devices} $groups {
        set sizes [dict get $point $group]
        foreach device $devices {
            set range [dict get [device_blocks $text] $device]
            set body [string range $text {*}$range]
            foreach {key field} {W w L l nf fingers} {
                set value [dict get $sizes $field]
                if {![regsub "(?n)^$key=\\S+\$" $body "$key=$value" body]} {
                    error "size: device $device has no $key"
                }
            }
            set text [string replace $text {*}$range $body]
        }
    }
    return $text
}

# EVALUATION

# Draws, extracts and measures one point of a cell in its own folder, and
# returns its result: refused with the generator's reason, refused over the
# area bound or in the pfet bin defect with no simulation, or measured with
# its leakage and delay ratios at both corners against the hd figures of
# build/measure/CELL.csv. The delay ratio of a corner is the larger of the
# worst arc's and the disable arc's. sides gives each corner's side state of
# every table, or is "" to time every side state, and the result's sides
# are the slowest that were timed. With from, the folder of an earlier
# evaluation of the same point, its extracted netlist is measured again and
# nothing is drawn.
proc axtune::evaluate::point {root cell point folder devices sides {from ""}} {
    set folder [file normalize $folder]
    set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
    file mkdir $folder
    if {$from eq ""} {
        set drawn [Draw $root $cell $plan $point $folder $devices]
        if {[dict exists $drawn refused]} {
            return $drawn
        }
        set tracks [dict get $drawn tracks]
        set netlist [file join $folder extracted $cell.spice]
    } else {
        set earlier [dict get [axtune::characterise::read_result [file join $from result.tcl]] result]
        if {![dict exists $earlier tracks] || [dict exists $earlier refused] && [dict get $earlier refused]} {
            error "evaluate: the evaluation in $from measured no layout"
        }
        set tracks [dict get $earlier tracks]
        set netlist [file join $from extracted $cell.spice]
    }

    # MEASURE
    # The ss corner runs in a process of its own beside the tt corner, so
    # that a point timed alone at every side state waits for one corner.
    set hd [axtune::measure::read_csv [file join $root build measure $cell.csv]]
    set corner_sides [dict create]
    foreach corner_name {tt_025C_1v80 ss_100C_1v60} {
        dict set corner_sides $corner_name ""
        if {$sides ne ""} {
            if {[catch {dict get $sides $corner_name} these]} {
                error "evaluate: the side states '$sides' give none at $corner_name"
            }
            dict set corner_sides $corner_name $these
        }
    }
    set ss_folder [file join $folder measure ss_100C_1v60]
    file mkdir $ss_folder
    set channel [open [file join $ss_folder request.tcl] w]
    puts $channel [dict create netlist $netlist sides [dict get $corner_sides ss_100C_1v60]]
    close $channel
    set child [open "|[list tclsh [file join $root axtune axtune.tcl] size-corner $cell ss_100C_1v60 $ss_folder] 2>@1" r]
    set status [catch {
        corner $cell $plan $netlist tt_025C_1v80 [file join $folder measure tt_025C_1v80] \
            [dict get $corner_sides tt_025C_1v80]
    } tt options]
    set output [read $child]
    if {[catch {close $child} message]} {
        error "evaluate: the ss corner of $cell failed: [string trim $output] $message"
    }
    if {$status} {
        return -options $options $tt
    }
    set measured_by_corner [dict create tt_025C_1v80 $tt \
        ss_100C_1v60 [dict get [axtune::characterise::read_result [file join $ss_folder result.tcl]] result]]
    set leak [dict create]
    set delay [dict create]
    set figures [dict create]
    set slowest [dict create]
    dict for {corner_name measured} $measured_by_corner {
        set own [dict get $measured figures]
        set row [dict get $hd $corner_name]
        dict set leak $corner_name [expr {[dict get $own leakage] / [dict get $row hd_leakage_a]}]
        set ratio [expr {[dict get $own delay] / [dict get $row hd_delay_s]}]
        if {[dict get $own disable] ne ""} {
            set ratio [max $ratio [expr {[dict get $own disable] / [dict get $row hd_disable_s]}]]
        }
        dict set delay $corner_name $ratio
        dict set figures $corner_name $own
        dict set slowest $corner_name [dict get $measured sides]
    }
    return [dict create refused 0 feasible 1 reason "" tracks $tracks leak $leak delay $delay figures $figures \
        sides $slowest]
}

# Writes the point's schematic, netlists, plans, draws and extracts it.
# Returns the width in tracks, or a refusal that needs no simulation.
proc axtune::evaluate::Draw {root cell plan point folder devices} {
    global env
    set groups [dict get $plan groups]
    set channel [open [file join $root cells $cell $cell.sch]]
    set text [read $channel]
    close $channel
    file mkdir [file join $folder spice] [file join $folder plan]
    set schematic [file join $folder $cell.sch]
    set channel [open $schematic w]
    puts -nonewline $channel [write_schematic $text $groups $point]
    close $channel

    # NETLIST
    set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set spice [file join $folder spice]
    if {[catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set top_is_subckt 1; set lvs_netlist 1; set undo_type memory} \
            -o $spice -N $cell.spice $schematic >& [file join $folder xschem.log]} message]
            || ![file exists [file join $spice $cell.spice]]} {
        error "evaluate: xschem wrote no netlist of $cell in $folder"
    }

    # PLAN
    # The record is a CSV file, so the generator's commas become semicolons.
    if {[catch {plan_cell $cell [file join $spice $cell.spice]} planned]} {
        return [dict create refused 1 feasible 0 reason "generator: [string map {, ;} $planned]"]
    }
    lassign $planned plan_dict netlist arrangement layout
    set check [axtune::arrange::width_check $arrangement $plan_dict]
    set tracks [dict get $check tracks]
    if {[dict get $check over]} {
        return [dict create refused 1 feasible 0 tracks $tracks reason "width $tracks tracks over the bound of [dict get $check bound]"]
    }
    dict for {group sizes} $point {
        set finger [format %.3f [expr {[dict get $sizes w] / double([dict get $sizes fingers])}]]
        set type [group_type $text [dict get $groups $group]]
        set key [list $type [axtune::size::um [axtune::size::nm [dict get $sizes l]]] \
            [axtune::size::um [axtune::size::nm $finger]]]
        if {![dict exists $devices {*}$key]} {
            return [dict create refused 1 feasible 0 tracks $tracks reason "bin defect: the device map has no $type finger of L [lindex $key 1] and W [lindex $key 2]"]
        }
        dict for {corner_name current} [dict get $devices {*}$key] {
            if {$current > 1e-9} {
                return [dict create refused 1 feasible 0 tracks $tracks reason "bin defect: group $group leaks $current A a finger at $corner_name"]
            }
        }
    }
    axtune::draw::write_plan [file join $folder plan $cell.plan] $layout $cell [dict get $netlist ports] $plan_dict

    # DRAW AND EXTRACT
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec env AXTUNE_CELL=$cell AXTUNE_BUILD=$folder magic -dnull -noconsole -rcfile $magicrc \
            [file join $root axtune magic.tcl] >& [file join $folder magic.log]} message]} {
        error "evaluate: Magic failed on $cell in $folder: $message"
    }
    if {[catch {exec signoff extract [file join $root signoff axtune.toml] $cell -j 1 -D mag=[file join $folder mag] \
            -D spice=$spice --out [file join $folder signoff] --to [file join $folder extracted] >& [file join $folder extract.log]} message]} {
        error "evaluate: signoff extract failed on $cell in $folder: $message"
    }
    return [dict create tracks $tracks]
}

# MEASUREMENT

# Measures the extracted netlist of a cell at one corner in one ngspice
# process, which loads the models once: the leakage of every vector, then
# every table of every arc at the measurement's ramp and load. sides gives
# the side state of each table as arc index to table to side, or is "" to
# time every side state. Returns the figures of measure::figures and the
# slowest side state of each table that was timed.
proc axtune::evaluate::corner {cell plan netlist corner_name folder sides} {
    set conditions [axtune::measure::conditions $cell $plan $corner_name]
    foreach field {corner function inputs output setup three_state load transition} {
        set $field [dict get $conditions $field]
    }
    set arcs [axtune::characterise::arcs $function $inputs]
    set timed [Timed $arcs $sides]
    set ports [axtune::characterise::ports $netlist $cell]
    set deck [axtune::characterise::deck $cell $ports $corner $netlist $inputs $output \
        [Extras $three_state $output $load]]
    set session [axtune::characterise::open_session $folder $deck]
    set status [catch {
        if {$three_state} {
            Connect $session hold
            set results [dict create leakage [Held_leakage $session $setup $function $inputs]]
        } else {
            set results [dict create leakage [axtune::characterise::leakage $session $setup $function $inputs 0]]
        }
        set index 0
        foreach arc $arcs {
            if {$three_state} {
                Connect $session [dict get {combinational free three_state_enable enable
                    three_state_disable disable} [dict get $arc kind]]
            }
            set tables [axtune::measure::time_tables $session $setup $arc [dict get $timed arc$index] \
                $transition $load]
            dict set results arc$index [dict create arc [dict remove $arc edges] tables $tables]
            incr index
        }
    } message options]
    axtune::characterise::close_session $session
    if {$status} {
        return -options $options $message
    }
    set slowest [dict create]
    dict for {job result} $results {
        if {$job ne "leakage"} {
            dict for {table points} [dict get $result tables] {
                dict set slowest $job $table [lindex [axtune::measure::slowest_point $points] 0]
            }
        }
    }
    return [dict create figures [axtune::measure::figures $function $inputs $results] sides $slowest]
}

# The side states to time in each table, as arc index to table to a list of
# sides: the one that sides gives, or all of them when sides is "".
proc axtune::evaluate::Timed {arcs sides} {
    if {$sides ne "" && ([catch {dict size $sides} count] || $count != [llength $arcs])} {
        error "evaluate: the side states '$sides' are not one entry for each of [llength $arcs] arcs"
    }
    set timed [dict create]
    set index 0
    foreach arc $arcs {
        dict for {table edge} [dict get $arc edges] {
            set all [dict get $edge sides]
            if {$sides eq ""} {
                dict set timed arc$index $table $all
                continue
            }
            if {[catch {dict get $sides arc$index $table} side] || [lsearch -exact $all $side] < 0} {
                error "evaluate: the side states give no side state of arc $index $table that the arc has"
            }
            dict set timed arc$index $table [list $side]
        }
        incr index
    }
    return $timed
}

# The bench's extra elements: the load, and for a three-state output the
# hold switch of the enable arcs and the pull resistor of the disable arcs,
# which Connect takes in and out.
proc axtune::evaluate::Extras {three_state output load} {
    if {!$three_state} {
        return [axtune::characterise::arc_extras {kind combinational} $output $load]
    }
    set extra [axtune::characterise::arc_extras {kind three_state_enable} $output $load]
    foreach line [axtune::characterise::arc_extras {kind three_state_disable} $output $load] {
        if {$line ni $extra} {
            lappend extra $line
        }
    }
    return $extra
}

# Sets the hold switch and the pull resistor of a three-state bench for one
# use: hold (the output held by v_pull through 1 ohm, for the leakage),
# enable (held by the switch until the release time), disable (pulled
# through the resistor) or free.
proc axtune::evaluate::Connect {session use} {
    variable open_ohms
    set release [expr {[axtune::template::get release_ns] * 1e-9}]
    set pull $open_ohms
    switch -- $use {
        hold {
            set levels {0 0 1 0}
            set pull 1
        }
        enable {
            set levels [list 0 1 [format %.6g $release] 1 [format %.6g [expr {$release + 0.01e-9}]] 0]
        }
        disable {
            set levels {0 0 1 0}
            set pull [axtune::template::get disable_resistance]
        }
        free {
            set levels {0 0 1 0}
        }
        default {
            error "evaluate: no bench use $use"
        }
    }
    axtune::characterise::command $session "alter @v_release\[pwl\] = \[ $levels \]"
    axtune::characterise::command $session "alter @r_pull\[resistance\] = $pull"
}

# The leakage of each vector with the driver off, the output held at 0 and
# at 1, the larger of the two, as characterise::leakage gives it with the
# output held by a source. The output is held through the pull resistor at
# 1 ohm, not through the closed switch. With the switch the operating point
# of the sized ebufn_2 settled 0.22 pA lower at tt, within ngspice's
# default abstol of 1 pA, while a source, a resistor or the switch at an
# abstol of 1e-18 all gave the same current.
proc axtune::evaluate::Held_leakage {session setup function inputs} {
    set vdd [dict get $setup vdd]
    set result [dict create]
    foreach vector [axtune::function::vectors $inputs] {
        if {[axtune::function::output $function $vector] ne "z"} {
            continue
        }
        axtune::characterise::side_levels $session $vector $vdd
        set currents {}
        foreach level {0 1} {
            foreach source {v_pull v_hold} {
                axtune::characterise::command $session "alter $source dc [expr {$level ? $vdd : 0}]"
            }
            lappend currents [axtune::characterise::vector_leakage {*}[axtune::characterise::supply_currents $session]]
        }
        dict set result $vector [max {*}$currents]
    }
    return $result
}

# THE SEARCH'S EVALUATOR

# Evaluates the points of one round, each in a folder of its own,
# build/size/CELL/N, at most limit at a time, each by a process of its own,
# at the side states given. A point timed again at every side state is
# measured on the layout of its last evaluation.
proc axtune::evaluate::points {root cell folder limit points sides} {
    variable evaluations
    variable cpu_seconds
    variable folders
    set queue {}
    set keys {}
    foreach point $points {
        set number [incr evaluations]
        set point_folder [file join $folder $number]
        set from ""
        if {$sides eq "" && [dict exists $folders $point]} {
            set from [dict get $folders $point]
        }
        set request [file join $folder $number.request]
        set channel [open $request w]
        puts $channel [dict create point $point sides $sides from $from]
        close $channel
        lappend keys [list $number $point $from]
        lappend queue [list $number $cell/$number $point_folder \
            [list tclsh [file join $root axtune axtune.tcl] size-eval $cell $request $point_folder]]
    }
    set results [axtune::characterise::run_jobs $root $queue $limit]
    set list {}
    foreach key $keys {
        lassign $key number point from
        set result [dict get $results $number result]
        set cpu_seconds [expr {$cpu_seconds + [dict get $results $number cpu]}]
        if {$from eq "" && ![dict get $result refused]} {
            dict set folders $point [file join $folder $number]
        }
        dict set result folder [file join build size $cell $number]
        lappend list $result
    }
    return $list
}
