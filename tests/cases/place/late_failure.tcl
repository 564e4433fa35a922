set name late_failure
set bits 1
set tap axtune_tap_1

set ports {
    P    {direction input}
    Q    {direction input}
    S    {direction input}
    Y    {direction output width 1 end right track 2}
    W    {direction output width 1 end right track 3}
    VPWR {direction power}
    VGND {direction ground}
}

# The placement puts the inverter first, and its A and TE_B pins give P and
# Q trunks 0.46 um apart. In the listed order the mux2 comes first, and its
# A0 and A1 pins both hold their first mcon at x = 1.15 um, so the trunks of
# P and Q fall on one met2 track and the listed row fails.
set instances {
    mux2     {cell axtune_mux2_1  pins {A0 P A1 Q S S X Y}}
    inverter {cell axtune_einvn_1 pins {A P TE_B Q Z W}}
}
