set name axtune_ebufn_2
set kind logic
set function {Z = TE_B ? z : A}

# A and TE_B are inverted to AB and TE, which drive an output stack of two
# pfets and two nfets, each folded into two fingers. As in the kit cell the
# enable devices sit at the rails and the data devices next to Z.
#
# The first drawing put the enable devices next to Z, as axtune_einvn_1
# does, so that in sleep (TE_B = 1) with A = 1 the node between the pfets
# sits at VPWR and Z is the only output-stage pfet drain that the held bus
# can pull to 0 V. That order has no nine-track point strong enough for the
# delay bound. Of the output stages that we scanned, the widest nine-track
# point that the arrangement search finds in it has two pfet fingers of 0.84 um over one nfet finger of 0.42 um, and
# make measure gives it leakage ratios of 1.32 (tt) and 0.65 (ss) at delay
# ratios of 1.32 and 1.49. With the enable devices at the rails the kit's
# own output stage, two fingers of 1.0 um over two of 0.65 um with the
# inverters as wide, fits 9 tracks at leakage ratios of 1.03 and 1.33 and
# delay ratios of 0.93 and 0.92. We keep that order, since only it leaves
# the sizing loop a margin to spend on leakage, which took both leakage
# ratios below those of the first order.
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
# and that of benches/sleep_ebufn_2.sp, as make disagreement reported it in
# the work tree of the commit that wrote the sized point back. The sizing
# loop holds itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 -0.00001 ss_100C_1v60 -0.00000}

set area_bound 9
