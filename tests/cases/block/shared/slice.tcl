set name shared
set bits 2
set tap axtune_tap_1

# E is also a port of left.
set ports {
    B    {direction input  width 2 end left  track 3}
    E    {direction input}
    Y    {direction output width 2 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    inverter {cell axtune_einvn_1 pins {A B TE_B E Z Y}}
}
