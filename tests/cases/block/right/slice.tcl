set name right
set bits 2
set tap axtune_tap_1

# B is on the track next to Z of left, and Y on the track of A of left.
set ports {
    B    {direction input  width 2 end left  track 3}
    C    {direction input  width 2 end left  track 5}
    F    {direction input}
    Y    {direction output width 2 end right track 1}
    VPWR {direction power}
    VGND {direction ground}
}

set instances {
    mux2 {cell axtune_mux2_1 pins {A0 B A1 C S F X Y}}
}
