set name not_tcl
set bits 16
set tap axtune_tap_1

# The ports list is never closed.
set ports {
    A0   {direction input  width 16 end left  track 1}
    Z    {direction output width 16 end right track 2}
    VPWR {direction power}
    VGND {direction ground}

set instances {
    inverter {cell axtune_einvn_1 pins {A A0 TE_B A0 Z Z}}
}
