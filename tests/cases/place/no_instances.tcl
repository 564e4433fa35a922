set name no_instances
set bits 16
set tap axtune_tap_1

set ports {
    A0   {direction input  width 16 end left  track 1}
    A1   {direction input  width 16 end left  track 2}
    A2   {direction input  width 16 end left  track 3}
    A3   {direction input  width 16 end left  track 4}
    S0   {direction input}
    S1   {direction input}
    OE_N {direction input}
    Z    {direction output width 16 end right track 2}
    W    {direction output width 16 end right track 3}
    VPWR {direction power}
    VGND {direction ground}
}

# The instances are left out.
