set name clash
set bits 2
set tap axtune_tap_1

# B is on the track of Z of left.
set ports {
    B    {direction input  width 2 end left  track 4}
    F    {direction input}
    Y    {direction output width 2 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    inverter {cell axtune_einvn_1 pins {A B TE_B F Z Y}}
}
