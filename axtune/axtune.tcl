set axtune_root [file dirname [file dirname [file normalize [info script]]]]
foreach step {template netlist euler order channel arrange draw views function characterise} {
    source [file join $axtune_root axtune $step.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh axtune/axtune.tcl plan CELL NETLIST PLAN_OUT
       tclsh axtune/axtune.tcl characterise CORNER LIBERTY_OUT CELL ...
       tclsh axtune/axtune.tcl job CELL CORNER JOB FOLDER
       tclsh axtune/axtune.tcl verilog CELL LIBERTY VERILOG_OUT"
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
        characterise {
            if {[llength $argv] < 4} {
                usage
            }
            set cells [lassign $argv - corner_name out_path]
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
        default {
            usage
        }
    }
} message]} {
    puts stderr "axtune: $message"
    exit 1
}
