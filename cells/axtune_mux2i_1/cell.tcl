set name axtune_mux2i_1
set kind logic
set function {Y = !(S ? A1 : A0)}

# Two clocked inverters drive Y, with S inverted to SB. A logic input may
# drive gates only, so a transmission-gate mux is not allowed. As in
# axtune_mux2_1 each branch has its select device at the rail and its data
# device at Y, so the middle node of the selected branch sits at the rail and
# a pfet middle node reaches 0 V only in the deselected branch with its data
# input at 0 and the other input at 1. The deselected branch's nfets are an
# off stack of two whenever its data input is 0.
#
# The stacks start at 1.0 um (pfets) and 0.6 um (nfets). The first sizing
# run found no other stack size within 8 tracks that was both within the
# delay bound and less leaky, so it sized only the select inverter. Of its
# 214 moves of the stack groups, 208 took the cell to 9 tracks or more.
set pins {
    A0   {direction input  side left}
    A1   {direction input  side left}
    S    {direction input  side top}
    Y    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}

# Devices that must stay equal are one group.
set groups {
    data_pull_up       {MP_A0 MP_A1}
    data_pull_down     {MN_A0 MN_A1}
    select_pull_up     {MP_S MP_SB}
    select_pull_down   {MN_S MN_SB}
    inverter_pull_up   {MP_INV}
    inverter_pull_down {MN_INV}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_mux2i_1.sp, as make disagreement reported it on
# the sized cell, in the work tree of the commit that wrote its sizes back.
# The sizing run held itself to 1.10 with d at zero. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 -0.00001 ss_100C_1v60 -0.00001}

set area_bound 8
