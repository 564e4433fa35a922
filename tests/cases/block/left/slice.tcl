set name left
set bits 2
set tap axtune_tap_1

set ports {
    A    {direction input  width 2 end left  track 1}
    E    {direction input}
    Z    {direction output width 2 end right track 4}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    buffer   {cell axtune_ebufn_2 pins {A A TE_B E Z driven}}
    inverter {cell axtune_einvn_1 pins {A driven TE_B E Z Z}}
}
