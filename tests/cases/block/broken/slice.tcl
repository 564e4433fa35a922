set name broken
set bits 2
set tap axtune_tap_1

set ports {
    B    {direction input  width 2 end left  track 3}
    F    {direction input}
    Y    {direction output width 2 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

# The inverter's TE_B is left unconnected.
set instances {
    inverter {cell axtune_einvn_1 pins {A B Z Y}}
}
