set name axtune_mux4_1
set kind logic
set function {X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)}

# Four clocked inverters select by S0 onto M0 (A0, A1) and M1 (A2, A3), and
# two more select by S1 from M0 and M1 onto X, so X is driven by a clocked
# inverter and needs no output inverter. As in axtune_mux2_1, each clocked
# inverter has its select device at the rail and its data device at the
# output node, so a middle node reaches 0 V only in a deselected branch whose
# data input is 0 while the selected one is 1. The kit cell selects by S1
# with transmission gates and an output inverter; that form has a node
# contacted in both rows between gates of both rows at every stage, which
# the channel router does not route in this height.

# Each network is one Euler path, with no diffusion break. The output stage
# is 0.84 um (pfets) and 0.5 um (nfets), the widest at which the channel
# still routes within the 21 tracks of the bound. These are starting sizes
# for the sizing loop.
set pins {
    A0   {direction input  side left}
    A1   {direction input  side left}
    A2   {direction input  side left}
    A3   {direction input  side left}
    S0   {direction input  side top}
    S1   {direction input  side top}
    X    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}

# Devices that must stay equal are one group.
set groups {
    data_pull_up           {MP_A0 MP_A1 MP_A2 MP_A3}
    data_pull_down         {MN_A0 MN_A1 MN_A2 MN_A3}
    select_pull_up         {MP_S0_A0 MP_S0B_A1 MP_S0_A2 MP_S0B_A3}
    select_pull_down       {MN_S0B_A0 MN_S0_A1 MN_S0B_A2 MN_S0_A3}
    output_data_pull_up    {MP_M0 MP_M1}
    output_data_pull_down  {MN_M0 MN_M1}
    output_select_pull_up  {MP_S1_M0 MP_S1B_M1}
    output_select_pull_down {MN_S1B_M0 MN_S1_M1}
    inverter_pull_up       {MP_S0B MP_S1B}
    inverter_pull_down     {MN_S0B MN_S1B}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_mux4_1.sp, as make disagreement reported it on
# the sized cell, in the work tree of the commit that wrote its sizes back.
# The sizing loop holds itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 0.00005 ss_100C_1v60 0.00000}

set area_bound 21
