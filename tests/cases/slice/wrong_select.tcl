set name bus4_16
set bits 16
set tap axtune_tap_1

# A bus enters at the left end or leaves at the right end of every bit, on
# a met3 track counted from the bit's VGND rail. A one-wire input is shared
# by every bit and runs on a met2 trunk across the slice. Each bus track is
# the one nearest its pins, and none is track 2, where the branches of S0
# and OE_N run.
set ports {
    A0   {direction input  width 16 end left  track 4}
    A1   {direction input  width 16 end left  track 1}
    A2   {direction input  width 16 end left  track 3}
    A3   {direction input  width 16 end left  track 5}
    S0   {direction input}
    S1   {direction input}
    OE_N {direction input}
    Z    {direction output width 16 end right track 4}
    W    {direction output width 16 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

# One bit, in the listed order that the placement is compared with.
# This is a deliberate wrong connection, with mux2's S on S1 instead of S0.
set instances {
    mux4     {cell axtune_mux4_1  pins {A0 A0 A1 A1 A2 A2 A3 A3 S0 S0 S1 S1 X selected}}
    buffer   {cell axtune_ebufn_2 pins {A selected TE_B OE_N Z Z}}
    mux2     {cell axtune_mux2_1  pins {A0 A0 A1 A1 S S1 X picked}}
    inverter {cell axtune_einvn_1 pins {A picked TE_B OE_N Z W}}
}
