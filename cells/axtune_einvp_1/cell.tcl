set name axtune_einvp_1
set kind logic
set function {Z = TE ? !A : z}

# The enable inverter makes TE_B from TE. In sleep (TE = 0) its output sits
# at VPWR, so unlike axtune_einvn_1 the enable inverter adds no pfet drain at
# 0 V, only an off nfet. As in axtune_einvn_1 the output stack has TE_B next
# to Z in the pull-up and TE next to Z in the pull-down, so with A = 0 the
# node between the pfets sits at VPWR and Z is the only pfet drain that the
# held bus can pull to 0 V. The kit cell puts the enable devices at the
# rails and that inner node at Z.
set pins {
    A    {direction input  side left}
    TE   {direction input  side top}
    Z    {direction output side right three_state TE}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}

# Devices that must stay equal are one group.
set groups {
    output_pull_up   {MP_A MP_TE}
    output_pull_down {MN_A MN_TE}
    enable_pull_up   {MP_INV}
    enable_pull_down {MN_INV}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_einvp_1.sp, as make disagreement reported it on
# the sized cell, in the work tree of the commit that wrote its sizes back.
# The sizing run held itself to 1.10 with d at zero. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 -0.00004 ss_100C_1v60 -0.00001}

set area_bound 5
