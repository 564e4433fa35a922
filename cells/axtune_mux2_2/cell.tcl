set name axtune_mux2_2
set kind logic
set function {X = S ? A1 : A0}

# Two clocked inverters into XB, then the output inverter. A logic input may
# drive gates only, so a transmission-gate mux is not allowed. Each branch has
# its select device at the rail and its data device at XB. The middle node of
# the selected branch then sits at the rail, and a pfet middle node reaches
# 0 V only in the deselected branch with its data input at 0 and the other
# input at 1, in 2 of the 8 vectors. With the data device at the rail it is 4
# of 8. The worst vector has three pfet nodes at 0 V either way (SB, XB and
# one middle node). The deselected branch's nfets are an off stack of two
# whenever its data input is 0.

# The output stage is one finger of each device. We planned 24 output
# stages of two fingers each (pfet 1.2 to 1.6 um, nfet 0.84 to 1.0 um, inner
# pfets 0.5 to 0.75 um), and every one took 11 tracks, since the Euler path
# then puts the output in the middle of the row and the channel needs wide
# clearances. With one finger, an output pfet of 1.6 um over an nfet of
# 0.7 um still fits 9 tracks when the inner pfets are 0.6 um, while inner
# pfets of 0.75 um with an output nfet of 0.6 um take 10. The starting
# sizes are an output of 1.5 um over 0.7 um with inner pfets of 0.6 um.
set pins {
    A0   {direction input  side left}
    A1   {direction input  side left}
    S    {direction input  side top}
    X    {direction output side right}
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
    output_pull_up     {MP_OUT}
    output_pull_down   {MN_OUT}
}

# The disagreement d of each corner between the delay ratio of make measure
# and that of benches/sleep_mux2_2.sp, as make disagreement reported it on
# the sized cell, in the work tree of the commit that wrote its sizes back.
# The sizing run held itself to 1.10 with d at zero. The sizing loop holds
# itself to 1.10 / (1 + d).
set delay_disagreement {tt_025C_1v80 0.00002 ss_100C_1v60 0.00001}

set area_bound 9
