package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist euler order channel arrange draw} {
    source [file join $here .. axtune $step.tcl]
}
set cells_folder [file normalize [file join $here .. cells]]

# SCRATCH FOLDER
close [file tempfile scratch axtune_cells]
file delete $scratch
file mkdir $scratch

# Runs xschem as the Makefile does and returns the netlist path. xschem
# writes no netlist when HOME has no .xschem folder, so the child gets a
# home of its own inside the scratch folder.
proc netlist_cell {cell schematic} {
    global env scratch
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        error "xschem is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the sky130A xschemrc cannot be found"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file exists $rcfile]} {
        error "no xschemrc at $rcfile"
    }
    set out [file join $scratch spice]
    set home [file join $scratch home]
    file mkdir $out [file join $home .xschem]
    set saved_home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    set env(HOME) $home
    set status [catch {
        exec {*}$xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set lvs_netlist 1} \
            -o $out -N $cell.spice $schematic 2>@1
    } output]
    if {$saved_home eq ""} {
        unset env(HOME)
    } else {
        set env(HOME) $saved_home
    }
    set path [file join $out $cell.spice]
    if {$status} {
        error "xschem failed on $cell: $output"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "xschem wrote no netlist for $cell: $output"
    }
    return $path
}

proc pending_rows {key} {
    global here
    set channel [open [file join $here .. signoff pending]]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[lindex [split [string trim $line]] 0] eq $key} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

proc cover_report {edges} {
    set paths [axtune::euler::cover $edges]
    set problem [axtune::euler::check $edges $paths]
    if {$problem ne ""} {
        return "invalid cover: $problem"
    }
    set minimum [axtune::euler::exhaustive_min $edges]
    if {[llength $paths] != $minimum} {
        return "[llength $paths] paths, least is $minimum"
    }
    return ok
}

# The number of separate diffusion strips among the boxes of the given
# layers: boxes that touch or overlap are one strip.
proc diffusion_strips {layout layers} {
    set boxes {}
    foreach shape [dict get $layout shapes] {
        if {[lindex $shape 0] in $layers} {
            lappend boxes [lrange $shape 1 4]
        }
    }
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set parent([root parent $i]) [root parent $j]
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [root parent $i]
    }
    return [llength [lsort -unique $roots]]
}

proc root {arrayName index} {
    upvar 1 $arrayName parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

test cells-strips-count "boxes that touch are one strip and a box apart is another" -body {
    diffusion_strips [dict create shapes {{ndiff 0 0 10 10} {nfet 10 0 20 10} {ndiff 21 0 30 10} {pdiff 0 0 30 10}}] {ndiff nfet}
} -result 2

set cells {}
foreach folder [lsort [glob -nocomplain -types d -directory $cells_folder *]] {
    set cell [file tail $folder]
    if {[file exists [file join $folder $cell.sch]]} {
        lappend cells $cell
    }
}

test cells-found "the cells folder holds schematics" -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    set folder [file join $cells_folder $cell]
    set netlist_path($cell) ""

    test cells-netlist-$cell "xschem netlists $cell" -body {
        set netlist_path($cell) [netlist_cell $cell [file join $folder $cell.sch]]
        dict get [axtune::netlist::read $netlist_path($cell)] name
    } -result $cell

    test cells-check-$cell "the netlist and plan of $cell agree" -body {
        set netlist [axtune::netlist::read $netlist_path($cell)]
        set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
        axtune::netlist::check $netlist $plan
        dict get $plan name
    } -result $cell

    # A plan that cannot be read fails cells-check above; its cell is then
    # taken as a logic cell, whose tests fail in turn.
    if {[catch {dict get [axtune::netlist::read_plan [file join $folder cell.tcl]] kind} kind]} {
        set kind logic
    }
    if {$kind in {tap fill}} {
        test cells-$kind-$cell "$cell has no devices and is planned as a $kind cell" -body {
            set netlist [axtune::netlist::read $netlist_path($cell)]
            set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
            list [llength [dict get $netlist devices]] [dict get $plan kind]
        } -result [list 0 $kind]
        continue
    }

    test cells-kind-$cell "$cell is planned as a logic cell" -body {
        dict get [axtune::netlist::read_plan [file join $folder cell.tcl]] kind
    } -result logic

    foreach row {up down} index {0 1} {
        test cells-euler-$cell-$row "the $row cover of $cell is valid and least" -body {
            set netlist [axtune::netlist::read $netlist_path($cell)]
            set edges [lindex [axtune::netlist::graphs [dict get $netlist devices]] $index]
            if {![llength $edges]} {
                return "no $row devices"
            }
            cover_report $edges
        } -result ok
    }

    set arrangement($cell) ""
    test cells-layout-$cell "$cell lays out" -body {
        set netlist [axtune::netlist::read $netlist_path($cell)]
        set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
        set arrangement($cell) [axtune::arrange::layout $netlist $plan]
        set layout [axtune::draw::geometry $arrangement($cell) $plan]
        list [dict get $layout kind] [expr {[llength [dict get $layout shapes]] > 0}] \
            [expr {[dict get $layout width] % [axtune::template::units [axtune::template::get width_grid]]}]
    } -result {logic 1 0}

    # A cell over its area bound still builds, and the pending list holds a
    # width row for it. A cell within its bound has no such row.
    test cells-bound-$cell "$cell is within its area bound or has a pending width row" -body {
        set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
        set check [axtune::arrange::width_check $arrangement($cell) $plan]
        set rows [pending_rows release:width:$cell]
        if {[dict get $check over] && ![llength $rows]} {
            return "over by [dict get $check over] tracks with no pending width row"
        }
        if {![dict get $check over] && [llength $rows]} {
            return "within its bound but pending still holds: [join $rows]"
        }
        return ok
    } -result ok

    # The generated pin sides: every port planned on the left lies left of
    # every port planned on the right.
    test cells-sides-$cell "the ports of $cell keep their planned sides" -body {
        set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
        set ports [axtune::arrange::port_positions $arrangement($cell)]
        set left {}
        set right {}
        dict for {port x} $ports {
            switch -- [dict get $plan pins $port side] {
                left {lappend left $x}
                right {lappend right $x}
            }
        }
        if {![llength $left] || ![llength $right]} {
            return "$cell has no ports on both sides to compare"
        }
        if {[tcl::mathfunc::max {*}$left] < [tcl::mathfunc::min {*}$right]} {
            return ok
        }
        return "left ports at $left, right ports at $right"
    } -result ok

    # Folding before the graph (design review R6): the diffusion strips drawn
    # in each row are the sub-cells of its cover, so the breaks are the paths
    # less one. Folding after the cover would break the row at each fold.
    foreach row {up down} index {0 1} layers {{pdiff pfethvt} {ndiff nfet}} {
        test cells-breaks-$cell-$row "the drawn $row row of $cell breaks where its cover does" -body {
            set netlist [axtune::netlist::read $netlist_path($cell)]
            set plan [axtune::netlist::read_plan [file join $folder cell.tcl]]
            set edges [lindex [axtune::netlist::graphs [dict get $netlist devices]] $index]
            set paths [llength [axtune::euler::cover $edges]]
            set strips [diffusion_strips [axtune::draw::geometry $arrangement($cell) $plan] $layers]
            if {$strips != $paths} {
                return "[expr {$strips - 1}] breaks drawn, [expr {$paths - 1}] in the cover"
            }
            return ok
        } -result ok
    }
}

file delete -force $scratch
cleanupTests
