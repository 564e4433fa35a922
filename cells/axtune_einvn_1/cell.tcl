set name axtune_einvn_1
set kind logic
set function {Z = TE_B ? z : !A}

# The output stack has TE_B next to Z in the pull-up and TE next to Z in the
# pull-down. In sleep (TE_B = 1) the node between the pfets then sits at VPWR
# when A = 0, so Z is the only pfet drain that the held bus can pull to 0 V
# besides the enable inverter's own output, while the kit cell also puts that
# inner node at Z.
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
    output_pull_up   {MP_A MP_TE}
    output_pull_down {MN_A MN_TE}
    enable_pull_up   {MP_INV}
    enable_pull_down {MN_INV}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_einvn_1.sp at the sizes that make size chose, as
# make disagreement reported it after the sizing run. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 0.00001 ss_100C_1v60 -0.00002}

set area_bound 5
