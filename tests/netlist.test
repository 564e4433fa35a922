package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template netlist} {
    source [file join $here .. axtune $step.tcl]
}
set case_folder [file join $here cases netlist]
set cells_folder [file join $here .. cells]

proc case {name} {
    global case_folder
    return [file join $case_folder $name]
}

proc read_case {name} {
    return [axtune::netlist::read [case $name.spice]]
}

proc device {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# READING

test netlist-read-einvn "an xschem netlist reads into name, ports and devices" -body {
    set netlist [read_case einvn]
    list [dict get $netlist name] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get [device $netlist XMP_A] model] [dict get [device $netlist XMP_A] drain] \
        [dict get [device $netlist XMP_A] gate] [dict get [device $netlist XMP_A] source] \
        [dict get [device $netlist XMP_A] body] [dict get [device $netlist XMP_A] w] \
        [dict get [device $netlist XMP_A] l]
} -result {einvn_like {A TE_B VGND VNB VPB VPWR Z} 6 sky130_fd_pr__pfet_01v8_hvt up_middle A VPWR VPB 1.000 0.150}

test netlist-read-continued "continuation lines join the ports and the parameters" -body {
    set netlist [read_case continued]
    list [dict get $netlist ports] [dict get [device $netlist XMP] w] [dict get [device $netlist XMN] w]
} -result {{A Y VGND VNB VPB VPWR} 0.840 0.420}

test netlist-read-missing "a missing netlist is refused" -body {
    axtune::netlist::read [case no_such_cell.spice]
} -returnCodes error -match glob -result {netlist: no file *no_such_cell.spice}

test netlist-read-garbled-line "a line that is neither a device nor a directive is refused" -body {
    read_case garbled_line
} -returnCodes error -match glob -result {netlist: *garbled_line.spice line 5: cannot read 'this is not a device'}

test netlist-read-few-nodes "a device with three nodes is refused" -body {
    read_case few_nodes
} -returnCodes error -match glob -result {netlist: *few_nodes.spice line 5: XMN needs drain gate source body and a model, got 'Y A VGND sky130_fd_pr__nfet_01v8'}

test netlist-read-width-text "W=abc is refused" -body {
    read_case width_text
} -returnCodes error -match glob -result {netlist: *width_text.spice line 5: XMN has W=abc}

test netlist-read-no-width "a device without W is refused" -body {
    read_case no_width
} -returnCodes error -match glob -result {netlist: *no_width.spice line 5: XMN has no W}

test netlist-read-continuation-first "a continuation on the first line is refused" -body {
    read_case continuation_first
} -returnCodes error -match glob -result {netlist: *continuation_first.spice line 1 continues nothing}

# xschem begins every netlist with a comment, so a stray continuation line
# most often follows that comment.
test netlist-read-continuation-after-comment "a continuation after the opening comment is refused" -body {
    read_case continuation_after_comment
} -returnCodes error -match glob -result {netlist: *continuation_after_comment.spice line 2 continues nothing}

test netlist-read-no-subckt "a netlist without .subckt is refused" -body {
    read_case no_subckt
} -returnCodes error -match glob -result {netlist: *no_subckt.spice holds no .subckt}

test netlist-read-no-ends "a subcircuit without .ends is refused" -body {
    read_case no_ends
} -returnCodes error -match glob -result {netlist: *no_ends.spice: .subckt inv_like has no .ends}

test netlist-read-two-subckts "a netlist with two subcircuits is refused" -body {
    read_case two_subckts
} -returnCodes error -match glob -result {netlist: *two_subckts.spice line 8: a second .subckt, one cell per netlist}

test netlist-read-device-outside "a device after .ends is refused" -body {
    read_case device_outside
} -returnCodes error -match glob -result {netlist: *device_outside.spice line 6: device outside the subcircuit}

# MODELS AND SIZES

test netlist-model-wrong-kit "a transistor of another kit is refused" -body {
    read_case wrong_kit
} -returnCodes error -match glob -result {netlist: *wrong_kit.spice line 5: XMN is a nokit__nfet_01v8, only sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__nfet_01v8 are allowed}

test netlist-model-wrong-device "a low-threshold nfet of the right kit is refused" -body {
    read_case wrong_device
} -returnCodes error -match glob -result {netlist: *wrong_device.spice line 5: XMN is a sky130_fd_pr__nfet_01v8_lvt, only * are allowed}

test netlist-size-limits "W = 0.42 and L = 0.15 are accepted" -body {
    set device [device [read_case limits] XMN]
    list [dict get $device w] [dict get $device l]
} -result {0.420 0.150}

test netlist-size-width-under "W = 0.419 is refused" -body {
    read_case width_under
} -returnCodes error -match glob -result {netlist: *width_under.spice line 5: XMN W=0.419 is under 0.42}

test netlist-size-length-under "L = 0.149 is refused" -body {
    read_case length_under
} -returnCodes error -match glob -result {netlist: *length_under.spice line 5: XMN L=0.149 is under 0.15}

# FOLDING

test netlist-fold-two "W = 0.84 in two fingers folds into two edges of 0.42" -body {
    set netlist [read_case fingers_two]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device drain] [dict get $device source] [dict get $device w]
    }
} -result {{XMP Y VPWR 0.420} {XMN.1 Y VGND 0.420} {XMN.2 Y VGND 0.420}}

test netlist-fold-wide "W = 1.3 in two fingers gives two of 0.65" -body {
    lmap device [lrange [dict get [read_case fingers_wide] devices] 1 end] {dict get $device w}
} -result {0.650 0.650}

test netlist-fold-whole "W = 1 written as a whole number folds into two of 0.5" -body {
    lmap device [lrange [dict get [read_case fingers_whole] devices] 1 end] {dict get $device w}
} -result {0.500 0.500}

test netlist-fold-graph "each finger is one parallel edge of the pull-down graph" -body {
    lindex [axtune::netlist::graphs [dict get [read_case fingers_two] devices]] 1
} -result {{XMN.1 A Y VGND} {XMN.2 A Y VGND}}

test netlist-fold-narrow "W = 0.82 in two fingers of 0.41 is refused" -body {
    read_case fingers_narrow
} -returnCodes error -match glob -result {netlist: *fingers_narrow.spice line 5: XMN W=0.82 in 2 fingers gives 0.410, under 0.42}

test netlist-fold-off-grid "W = 1.3 in three fingers is off the drawing grid" -body {
    read_case fingers_off_grid
} -returnCodes error -match glob -result {netlist: *fingers_off_grid.spice line 5: XMN W=1.3 in 3 fingers is off the 5 nm grid}

test netlist-size-multiplier "m=2 is refused" -body {
    read_case multiplier_two
} -returnCodes error -match glob -result {netlist: *multiplier_two.spice line 5: XMN has m=2, give wide devices nf fingers instead}

# CHECK AGAINST THE PLAN

test netlist-check-einvn "the einvn-like netlist passes with the real einvn_1 plan" -body {
    axtune::netlist::check [read_case einvn] \
        [axtune::netlist::read_plan [file join $cells_folder axtune_einvn_1 cell.tcl]]
} -result {}

test netlist-check-inverter "the inverter netlist passes with its plan" -body {
    axtune::netlist::check [read_case limits] [axtune::netlist::read_plan [case inv_like.tcl]]
} -result {}

# A transmission-gate mux passes its data inputs through channels, so its
# drivers carry current that no supply sum would see.
test netlist-check-input-source "a mux data input on a source is refused" -body {
    axtune::netlist::check [read_case tgate_mux_source] [axtune::netlist::read_plan [case tgate_mux.tcl]]
} -returnCodes error -result {netlist: input A0 reaches the source of XMP_0; inputs may drive gates only}

test netlist-check-input-drain "a mux data input on a drain is refused" -body {
    axtune::netlist::check [read_case tgate_mux_drain] [axtune::netlist::read_plan [case tgate_mux.tcl]]
} -returnCodes error -result {netlist: input A0 reaches the drain of XMP_0; inputs may drive gates only}

test netlist-check-pfet-body "a pfet body on VPWR is refused" -body {
    axtune::netlist::check [read_case body_p_on_vpwr] [axtune::netlist::read_plan [case inv_like.tcl]]
} -returnCodes error -result {netlist: XMP has its body on VPWR, not VPB}

test netlist-check-nfet-body-ground "an nfet body on VGND is refused" -body {
    axtune::netlist::check [read_case body_n_on_vgnd] [axtune::netlist::read_plan [case inv_like.tcl]]
} -returnCodes error -result {netlist: XMN has its body on VGND, not VNB}

test netlist-check-nfet-body-well "an nfet body on the n-well port is refused" -body {
    axtune::netlist::check [read_case body_n_on_vpb] [axtune::netlist::read_plan [case inv_like.tcl]]
} -returnCodes error -result {netlist: XMN has its body on VPB, not VNB}

test netlist-check-drain-on-well "a drain on a well port is refused" -body {
    axtune::netlist::check [read_case drain_on_well] [axtune::netlist::read_plan [case inv_like.tcl]]
} -returnCodes error -result {netlist: XMN has its drain on the well port VNB}

test netlist-check-port-not-planned "a port missing from the plan is refused" -body {
    set plan [axtune::netlist::read_plan [file join $cells_folder axtune_einvn_1 cell.tcl]]
    dict unset plan pins Z
    axtune::netlist::check [read_case einvn] $plan
} -returnCodes error -result {netlist: port Z of einvn_like is not in the cell plan}

test netlist-check-pin-not-port "a plan pin missing from the ports is refused" -body {
    set plan [axtune::netlist::read_plan [file join $cells_folder axtune_einvn_1 cell.tcl]]
    dict set plan pins EN {direction input side top}
    axtune::netlist::check [read_case einvn] $plan
} -returnCodes error -result {netlist: einvn_like has no port EN, which the cell plan names}

# PLANS

test netlist-plan-missing "a missing plan is refused" -body {
    axtune::netlist::read_plan [case no_such_plan.tcl]
} -returnCodes error -match glob -result {plan: no file *no_such_plan.tcl}

test netlist-plan-tcl-error "a plan with a Tcl error is refused" -body {
    axtune::netlist::read_plan [case plan_tcl_error.tcl]
} -returnCodes error -match glob -result {plan: *plan_tcl_error.tcl: can't read "scale": no such variable}

test netlist-plan-bad-direction "a pin with an unknown direction is refused" -body {
    axtune::netlist::read_plan [case plan_bad_direction.tcl]
} -returnCodes error -match glob -result {plan: *plan_bad_direction.tcl: pin A has direction sideways}

test netlist-plan-bad-side "a pin with an unknown side is refused" -body {
    axtune::netlist::read_plan [case plan_bad_side.tcl]
} -returnCodes error -match glob -result {plan: *plan_bad_side.tcl: pin Y has side middle}

test netlist-plan-no-direction "a pin without a direction is refused" -body {
    axtune::netlist::read_plan [case plan_no_direction.tcl]
} -returnCodes error -match glob -result {plan: *plan_no_direction.tcl: pin A has no direction}

test netlist-plan-no-groups "a logic plan without groups is refused" -body {
    axtune::netlist::read_plan [case plan_no_groups.tcl]
} -returnCodes error -match glob -result {plan: *plan_no_groups.tcl does not set groups}

test netlist-plan-bad-kind "a plan of an unknown kind is refused" -body {
    axtune::netlist::read_plan [case plan_bad_kind.tcl]
} -returnCodes error -match glob -result {plan: *plan_bad_kind.tcl: kind spacer is not logic, tap or fill}

test netlist-plan-pins-garbled "a pin list that is not a dict is refused with the plan named" -body {
    axtune::netlist::read_plan [case plan_pins_garbled.tcl]
} -returnCodes error -match glob -result {plan: *plan_pins_garbled.tcl*}

test netlist-plan-tap "a tap plan needs no groups" -body {
    set plan [axtune::netlist::read_plan [case plan_tap.tcl]]
    list [dict get $plan kind] [dict keys [dict get $plan pins]] [dict exists $plan groups]
} -result {tap {VPWR VGND} 0}

test netlist-plan-fill "a fill plan gives its width in tracks" -body {
    set plan [axtune::netlist::read_plan [case plan_fill.tcl]]
    list [dict get $plan kind] [dict get $plan tracks] [dict exists $plan groups]
} -result {fill 2 0}

test netlist-plan-fill-no-tracks "a fill plan without tracks is refused" -body {
    axtune::netlist::read_plan [case plan_fill_no_tracks.tcl]
} -returnCodes error -match glob -result {plan: *plan_fill_no_tracks.tcl does not set tracks}

test netlist-plan-fill-tracks-zero "a fill plan of 0 tracks is refused" -body {
    axtune::netlist::read_plan [case plan_fill_tracks_zero.tcl]
} -returnCodes error -match glob -result {plan: *plan_fill_tracks_zero.tcl: tracks 0 is not a positive whole number}

foreach path [lsort [glob -directory $cells_folder */cell.tcl]] {
    set cell [file tail [file dirname $path]]
    test netlist-plan-cell-$cell "the plan of $cell reads" -body {
        set plan [axtune::netlist::read_plan $path]
        expr {[dict get $plan name] eq $cell && [dict get $plan kind] in {logic tap fill}}
    } -result 1
}

# MULTIGRAPHS

test netlist-graphs-einvn "pull-up and pull-down devices become edges {id gate drain source}" -body {
    axtune::netlist::graphs [dict get [read_case einvn] devices]
} -result [list \
    {{XMP_INV TE_B TE VPWR} {XMP_A A up_middle VPWR} {XMP_TE TE_B Z up_middle}} \
    {{XMN_INV TE_B TE VGND} {XMN_TE TE Z down_middle} {XMN_A A down_middle VGND}}]

test netlist-graphs-empty "a netlist without devices gives two empty graphs" -body {
    axtune::netlist::graphs {}
} -result {{} {}}

test netlist-read-include "a directive that pulls in other text is refused" -body {
    read_case include_directive
} -returnCodes error -match glob -result {*line 3: cannot read '.include other.spice'*}

test netlist-plan-area-fraction "an area bound that is not whole tracks is refused" -body {
    axtune::netlist::read_plan [case plan_area_fraction.tcl]
} -returnCodes error -match glob -result {plan: *plan_area_fraction.tcl: area_bound 4.0 is not a whole number of tracks}

test netlist-plan-area-zero "an area bound of no tracks is refused" -body {
    axtune::netlist::read_plan [case plan_area_zero.tcl]
} -returnCodes error -match glob -result {plan: *plan_area_zero.tcl: area_bound 0 is not a whole number of tracks}

test netlist-plan-area-whole "an area bound of whole tracks is read as written" -body {
    dict get [axtune::netlist::read_plan [case inv_like.tcl]] area_bound
} -result 4

cleanupTests
