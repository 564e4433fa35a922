set axtune_root [file dirname [file dirname [file normalize [info script]]]]
foreach step {template netlist euler order channel arrange draw views} {
    source [file join $axtune_root axtune $step.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh axtune/axtune.tcl plan CELL NETLIST PLAN_OUT"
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
    if {[dict get $plan kind] eq "tap"} {
        if {[llength [dict get $netlist devices]]} {
            error "netlist: the tap $cell has devices"
        }
        return [list $plan $netlist "" [axtune::draw::tap]]
    }
    set arrangement [axtune::arrange::layout $netlist $plan]
    return [list $plan $netlist $arrangement [axtune::draw::geometry $arrangement $plan]]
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
            lassign [plan_cell $cell $netlist_path] plan netlist arrangement layout
            axtune::draw::write_plan $out_path $layout $cell [dict get $netlist ports] $plan
            if {$arrangement ne ""} {
                puts [axtune::views::arrangement_report $cell $arrangement]
                puts [axtune::arrange::bound_line $cell [axtune::arrange::width_check $arrangement $plan]]
            }
        }
        default {
            usage
        }
    }
} message]} {
    puts stderr "axtune: $message"
    exit 1
}
