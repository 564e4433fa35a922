set name short
set bits 1
set tap axtune_tap_1

set ports {
    B    {direction input  width 1 end left  track 3}
    F    {direction input}
    Y    {direction output width 1 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    inverter {cell axtune_einvn_1 pins {A B TE_B F Z Y}}
}
