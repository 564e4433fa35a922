set name axtune_ebufn_4
set kind logic
set function {Z = TE_B ? z : A}

# The topology of axtune_ebufn_2, with the output stage in three stacks
# side by side. Each stack is an enable pfet at VPWR and a data pfet at Z
# over a data nfet at Z and an enable nfet at VGND, and each has middle nets
# of its own (up0 to up2, down0 to down2). A middle node then joins only its
# two gates, needs no contact and no channel track, and is drawn at the
# poly spacing.
#
# FINGER PLAN
# The four-finger draft (pfets 0.84 um and nfets 0.42 um, one middle net per
# row) takes 16 tracks against 13. Its ten gates in a row need ten contacted
# nodes, and the middle nets two channel tracks. Separate middles bring four
# fingers to 15 tracks, and three stacks, whose two Z nodes and a diffusion
# break replace four contacts, to 12. Fewer and wider fingers cost channel
# tracks instead, since a pad keeps 0.32 um from pfet and 0.275 um from
# nfet diffusion. Five channel tracks run over the stack only while the
# widest nfet and the stack's pfet together are at most 1.655 um, and no
# three-stack point with a larger sum that we planned routed. Within that sum a wide pfet is
# worth more than a wide nfet, because the slowest arc is A rising, whose
# AB edge the inverter's nfet drives into the data gates. Of the points
# that we drew and measured on one line of that sum, 1.20 um over 0.45 um
# was the fastest that held both corners within the delay bound before
# sizing. The two inverters are 1.0 um over 0.45 um, so that no nfet is
# wider than the stack's.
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
    output_data_pull_up     {MP_A0 MP_A1 MP_A2}
    output_enable_pull_up   {MP_TE0 MP_TE1 MP_TE2}
    output_data_pull_down   {MN_A0 MN_A1 MN_A2}
    output_enable_pull_down {MN_TE0 MN_TE1 MN_TE2}
    data_inverter_pull_up   {MP_INV_A}
    data_inverter_pull_down {MN_INV_A}
    enable_inverter_pull_up   {MP_INV_TE}
    enable_inverter_pull_down {MN_INV_TE}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_ebufn_4.sp, as make disagreement reported it on
# the sized cell, in the work tree of 38c7498, after its sizes were written
# back.
# The sizing run held itself to 1.10 with d at zero. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 -0.00002 ss_100C_1v60 -0.00000}

set area_bound 13
