set name shared_track_zero
set bits 16
set tap axtune_tap_1

# A3 is on track 01, the track 1 of A0.
set ports {
    A0   {direction input  width 16 end left  track 1}
    A1   {direction input  width 16 end left  track 2}
    A2   {direction input  width 16 end left  track 3}
    A3   {direction input  width 16 end left  track 01}
    S0   {direction input}
    S1   {direction input}
    OE_N {direction input}
    Z    {direction output width 16 end right track 2}
    W    {direction output width 16 end right track 3}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    mux4     {cell axtune_mux4_1  pins {A0 A0 A1 A1 A2 A2 A3 A3 S0 S0 S1 S1 X selected}}
    buffer   {cell axtune_ebufn_2 pins {A selected TE_B OE_N Z Z}}
    mux2     {cell axtune_mux2_1  pins {A0 A0 A1 A1 S S0 X picked}}
    inverter {cell axtune_einvn_1 pins {A picked TE_B OE_N Z W}}
}
