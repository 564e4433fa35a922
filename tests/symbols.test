package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
foreach step {template netlist} {
    source [file join $root axtune $step.tcl]
}
set cases [file join $here cases symbols]
set cells_folder [file join $root cells]

# Each instance of top.sch and its cell. Every pin P of instance xNAME is
# on a net of its own, NAME_P.
set instances {
    xeinvn axtune_einvn_1
    xebufn axtune_ebufn_2
    xmux2  axtune_mux2_1
    xmux4  axtune_mux4_1
    xeinvp axtune_einvp_1
    xmux2i axtune_mux2i_1
    xmux2_2 axtune_mux2_2
    xtap   axtune_tap_1
    xfill1 axtune_fill_1
    xfill2 axtune_fill_2
    xebufn1 axtune_ebufn_1
    xebufn4 axtune_ebufn_4
}

# SCRATCH FOLDER
close [file tempfile scratch axtune_symbols]
file delete $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc plan_of {cell} {
    global cells_folder
    return [axtune::netlist::read_plan [file join $cells_folder $cell cell.tcl]]
}

# Runs xschem as axtune::evaluate::Draw does, with a folder appended to the
# library search path, and returns its exit status, what it printed and the
# netlist path. xschem writes no netlist when HOME has no .xschem folder, so
# the child gets a home of its own.
proc run_xschem {schematic name library} {
    global env scratch
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the sky130A xschemrc cannot be found"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set out [file join $scratch run[incr ::run_count]]
    set home [file join $scratch home]
    file mkdir $out [file join $home .xschem]
    set settings {set top_is_subckt 1; set lvs_netlist 1}
    if {$library ne ""} {
        append settings "; [list append XSCHEM_LIBRARY_PATH :$library]"
    }
    set code [catch {
        exec env HOME=$home xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
            -o $out -N $name.spice $schematic 2>@1
    } output options]
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "xschem did not run: $output"
        }
        set status [lindex $error_code 2]
    }
    return [list $status $output [file join $out $name.spice]]
}

# The ports of every .subckt of a netlist, and every subcircuit call as its
# enclosing .subckt, instance, cell and nodes. Continuation lines are joined
# first.
proc read_netlist {path} {
    if {![file exists $path]} {
        error "xschem wrote no netlist [file tail $path]"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    set calls {}
    set parent ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set parent [lindex $words 1]
                dict set subckts $parent [lrange $words 2 end]
            }
            .ends {
                set parent ""
            }
            x* {
                lappend calls [list $parent [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
            }
        }
    }
    return [dict create subckts $subckts calls $calls]
}

# The calls of the top schematic as instance and cell.
proc top_calls {netlist} {
    set found {}
    foreach call [dict get $netlist calls] {
        lassign $call parent instance cell
        if {$parent eq "top"} {
            lappend found $instance $cell
        }
    }
    return $found
}

proc find_call {netlist instance} {
    foreach call [dict get $netlist calls] {
        if {[lindex $call 0] eq "top" && [lindex $call 1] eq $instance} {
            return $call
        }
    }
    error "the netlist has no call $instance"
}

# Holds one call against the .subckt of its cell in the same netlist and
# against the pins of the cell's plan. Returns ok or the first problem.
proc check_call {netlist call plan} {
    lassign $call parent instance cell nodes
    if {![dict exists $netlist subckts $cell]} {
        return "$instance calls $cell, which has no .subckt in the netlist"
    }
    set ports [dict get $netlist subckts $cell]
    if {[llength $nodes] != [llength $ports]} {
        return "$instance has [llength $nodes] nodes for the [llength $ports] ports of $cell"
    }
    set stem [string range $instance 1 end]
    foreach port $ports node $nodes {
        if {$node ne "${stem}_$port"} {
            return "$instance connects $node to port $port of $cell"
        }
    }
    set pins [lsort [dict keys [dict get $plan pins]]]
    if {[lsort $ports] ne $pins} {
        return "$cell has ports [lsort $ports] and its plan has pins $pins"
    }
    return ok
}

# Every call that the top schematic should make, held by check_call.
proc check_top {netlist} {
    global instances
    set problems {}
    set calls [top_calls $netlist]
    dict for {instance cell} $instances {
        if {![dict exists $calls $instance]} {
            lappend problems "the netlist has no call $instance of $cell"
            continue
        }
        set problem [check_call $netlist [find_call $netlist $instance] [plan_of $cell]]
        if {$problem ne "ok"} {
            lappend problems $problem
        }
    }
    return $problems
}

# The pins of a symbol as name and direction, in the order of its file.
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 [^\{]*\{(.*)\}$} $line -> attributes]} {
            set name ""
            set direction ""
            regexp {(?:^|\s)name=(\S+)} $attributes -> name
            regexp {(?:^|\s)dir=(\S+)} $attributes -> direction
            lappend pins $name $direction
        }
    }
    return $pins
}

# The symbol direction of each pin of a plan, in sorted order.
proc plan_directions {plan} {
    set directions {}
    foreach pin [lsort [dict keys [dict get $plan pins]]] {
        switch -- [dict get $plan pins $pin direction] {
            input {lappend directions $pin in}
            output {lappend directions $pin out}
            default {lappend directions $pin inout}
        }
    }
    return $directions
}

# SYMBOL FILES

foreach {instance cell} $instances {
    set symbol [file join $cells_folder $cell $cell.sym]

    test symbols-kind-$cell "the symbol of $cell is a subcircuit named x1" -body {
        set text [read_text $symbol]
        list [regexp -line {^v \{xschem version=3\.4\.\d+ file_version=1\.2\}$} $text] \
            [regexp {\nK \{type=subcircuit\n} $text] \
            [regexp {\nformat="@name @pinlist @symname"\n} $text] \
            [regexp {\ntemplate="name=x1"\n} $text]
    } -result {1 1 1 1}

    test symbols-pins-$cell "the symbol pins of $cell have the names and directions of its plan" -body {
        set pins [symbol_pins $symbol]
        if {[llength $pins] != 2 * [dict size $pins]} {
            return "a pin name is repeated in $pins"
        }
        set sorted {}
        foreach name [lsort [dict keys $pins]] {
            lappend sorted $name [dict get $pins $name]
        }
        set planned [plan_directions [plan_of $cell]]
        if {$sorted ne $planned} {
            return "the symbol has $sorted and the plan $planned"
        }
        return ok
    } -result ok
}

# TOP SCHEMATIC

set top_netlist ""

test symbols-netlist "xschem netlists the twelve symbols of top.sch without an error" -body {
    lassign [run_xschem [file join $cases top.sch] top $cells_folder] status output path
    set top_netlist [read_netlist $path]
    list $status [top_calls $top_netlist]
} -result [list 0 [list {*}$instances]]

foreach {instance cell} $instances {
    test symbols-call-$cell "the call of $cell matches its .subckt and its plan" -body {
        check_call $top_netlist [find_call $top_netlist $instance] [plan_of $cell]
    } -result ok

    # With no symbol beside it, xschem orders the ports of a schematic as its
    # pins are listed. The symbol must keep that order, for it decides the
    # order of every netlist of the cell that xschem writes once it exists.
    test symbols-order-$cell "the symbol of $cell keeps the port order of its schematic" -body {
        set bare [file join $scratch bare $cell]
        file mkdir $bare
        file copy -force [file join $cells_folder $cell $cell.sch] $bare
        lassign [run_xschem [file join $bare $cell.sch] $cell ""] status output path
        set alone [dict get [read_netlist $path] subckts $cell]
        set called [dict get $top_netlist subckts $cell]
        if {$alone ne $called} {
            return "the schematic alone gives $alone and the symbol $called"
        }
        return ok
    } -result ok
}

test symbols-check-top "the calls of top.sch pass the check" -body {
    check_top $top_netlist
} -result {}

# The checker itself, on the netlist of top.sch with A and Z of einvn_1
# swapped in its .subckt line.
test symbols-check-swapped "a .subckt whose ports are out of order fails the check" -body {
    set netlist $top_netlist
    dict set netlist subckts axtune_einvn_1 {Z TE_B VGND VNB VPB VPWR A}
    check_call $netlist [find_call $netlist xeinvn] [plan_of axtune_einvn_1]
} -result {xeinvn connects einvn_A to port Z of axtune_einvn_1}

test symbols-check-plan "a plan without VNB fails the check" -body {
    set plan [plan_of axtune_einvn_1]
    dict unset plan pins VNB
    check_call $top_netlist [find_call $top_netlist xeinvn] $plan
} -result {axtune_einvn_1 has ports A TE_B VGND VNB VPB VPWR Z and its plan has pins A TE_B VGND VPB VPWR Z}

# MISSING SYMBOL

# A library of the twelve cells in which axtune_mux4_1 has its schematic but no
# symbol. xschem leaves out an instance whose symbol it cannot find, without a
# message, and then exits with an error for the nets left open.
test symbols-missing "a cell without a symbol has no call and fails the check" -body {
    set library [file join $scratch missing]
    file mkdir $library
    foreach {instance cell} $instances {
        file copy [file join $cells_folder $cell] $library
    }
    file delete [file join $library axtune_mux4_1 axtune_mux4_1.sym]
    lassign [run_xschem [file join $cases top.sch] top $library] status output path
    list [expr {$status != 0}] [check_top [read_netlist $path]]
} -result {1 {{the netlist has no call xmux4 of axtune_mux4_1}}}

file delete -force $scratch
cleanupTests
