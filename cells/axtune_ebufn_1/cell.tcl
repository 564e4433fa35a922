set name axtune_ebufn_1
set kind logic
set function {Z = TE_B ? z : A}

# The topology of axtune_ebufn_2 with single fingers. A and TE_B are
# inverted to AB and TE, which drive an output stack of two pfets and two
# nfets, the enable devices at the rails and the data devices next to Z, in
# the order that axtune_ebufn_2 gives the reason for. The starting sizes are
# the kit's (output pfets 1.0 um, nfets 0.65 um, inverters 0.64 um over
# 0.42 um), which fit 7 tracks against the 8 of sky130_fd_sc_hd__ebufn_1.
set pins {
    A    {direction input  side left}
    TE_B {direction input  side top}
    Z    {direction output side right three_state TE_B}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}

# Devices that must stay equal are one group.
set groups {
    output_data_pull_up     {MP_A}
    output_enable_pull_up   {MP_TE}
    output_data_pull_down   {MN_A}
    output_enable_pull_down {MN_TE}
    data_inverter_pull_up   {MP_INV_A}
    data_inverter_pull_down {MN_INV_A}
    enable_inverter_pull_up   {MP_INV_TE}
    enable_inverter_pull_down {MN_INV_TE}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_ebufn_1.sp, as make disagreement reported it on
# the sized cell, in the work tree of 38c7498, after its sizes were written
# back.
# The sizing run held itself to 1.10 with d at zero. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 0.00000 ss_100C_1v60 -0.00000}

set area_bound 8
