# Runs yosys on a script and returns its output. A missing program and an
# exit status other than 0 fail, the latter with the end of the output.
proc yosys_run {script {program yosys}} {
    if {[auto_execok $program] eq ""} {
        error "$program is not on the PATH"
    }
    if {[catch {exec $program -p $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$program did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        error "$program exited with status [lindex $code 2]: [string range $output end-1500 end]"
    }
    return $output
}

# The last statistics in a yosys log, as a dict of cells (the count), types
# (each cell type to its count and area) and area (the chip area). Areas
# are empty unless stat had -liberty. The statistics must be of one module,
# and every line of the cell list must read as a count and a type.
proc yosys_statistics {output} {
    set lines [split $output \n]
    set starts [lsearch -all -regexp $lines {^[0-9.]+ Printing statistics\.$}]
    if {![llength $starts]} {
        error "the yosys log has no statistics"
    }
    set modules 0
    set cells ""
    set types [dict create]
    set area ""
    set in_types 0
    # Yosys writes an area of 1000 or more as 1.32E+03.
    set number {[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set count_line [string map [list NUMBER $number] {^\s*(\d+)\s+(?:(NUMBER|-)\s+)?cells$}]
    set type_line [string map [list NUMBER $number] {^\s*(\d+)\s+(?:(NUMBER|-)\s+)?([A-Za-z_$\\]\S*)$}]
    set area_line [string map [list NUMBER $number] {^\s*Chip area for module '[^']*': (NUMBER)$}]
    foreach line [lrange $lines [lindex $starts end]+1 end] {
        if {[regexp {^([0-9.]+ |End of script|Warnings: )} $line]} {
            break
        }
        if {[regexp {^=== .* ===$} $line]} {
            incr modules
            continue
        }
        if {$in_types} {
            if {[string trim $line] eq ""} {
                set in_types 0
            } elseif {[regexp $type_line $line -> count type_area type]} {
                dict set types $type [dict create count $count area [string map {- ""} $type_area]]
            } else {
                error "unparsed statistics line '$line'"
            }
            continue
        }
        if {[regexp $count_line $line -> cells]} {
            set in_types 1
            continue
        }
        if {[regexp $area_line $line -> area]} {
            continue
        }
    }
    if {$modules != 1} {
        error "the last statistics cover $modules modules, not one"
    }
    if {$cells eq ""} {
        error "the last statistics have no cell count"
    }
    set listed 0
    dict for {type fields} $types {
        incr listed [dict get $fields count]
    }
    if {$listed != $cells} {
        error "the statistics count $cells cells but list $listed"
    }
    return [dict create cells $cells types $types area $area]
}

# The names of the cells of a Liberty file.
proc liberty_cells {path} {
    if {![file isfile $path]} {
        error "no Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names [lmap {- name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)} $text] {set name}]
    if {![llength $names]} {
        error "[file tail $path] has no cells"
    }
    return $names
}

# The area in square microns of a LEF macro, its SIZE width by height.
proc lef_area {path} {
    if {![file isfile $path]} {
        error "no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "[file tail $path] has no SIZE"
    }
    return [expr {$width * $height}]
}

# The axtune instances of a structural Verilog netlist, as cell to count.
proc netlist_cells {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach {- cell} [regexp -all -inline -line {^\s*(axtune_\w+)\s+\w+\s*\(} $text] {
        dict incr counts $cell
    }
    if {![dict size $counts]} {
        error "[file tail $path] has no axtune instances"
    }
    return $counts
}
