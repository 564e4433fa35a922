set name bus2_16
set bits 16
set tap axtune_tap_1

# A bus enters at the left end or leaves at the right end of every bit, on
# a met3 track counted from the bit's VGND rail. A one-wire input is shared
# by every bit and runs on a met2 trunk across the slice. In the block this
# slice abuts the right end of bus4_16, where Z leaves on track 4 and W on
# track 1. A pin of each slice on one track would join the two into one net,
# so B0 and B1 take tracks 2 and 3, the free tracks nearest their pins, and
# C takes track 0, the free track nearest the A pin of axtune_ebufn_1. At
# the right end X and Y keep tracks 4 and 1, and V takes track 3, the free
# track nearest the Z pin of axtune_ebufn_1.
set ports {
    B0   {direction input  width 16 end left  track 2}
    B1   {direction input  width 16 end left  track 3}
    C    {direction input  width 16 end left  track 0}
    S    {direction input}
    EN_N {direction input}
    EN   {direction input}
    X    {direction output width 16 end right track 4}
    Y    {direction output width 16 end right track 1}
    V    {direction output width 16 end right track 3}
    VPWR {direction power}
    VGND {direction ground}
}

# One bit, in the listed order that the placement is compared with. The
# inverting mux takes its inputs swapped, so that the inverter after it
# gives Y = S ? B0 : B1.
# This is a deliberate wrong connection, with the repeater's TE_B on EN instead of EN_N.
set instances {
    mux2     {cell axtune_mux2_2  pins {A0 B0 A1 B1 S S X selected}}
    buffer   {cell axtune_ebufn_4 pins {A selected TE_B EN_N Z X}}
    mux2i    {cell axtune_mux2i_1 pins {A0 B1 A1 B0 S S Y picked}}
    inverter {cell axtune_einvp_1 pins {A picked TE EN Z Y}}
    repeater {cell axtune_ebufn_1 pins {A C TE_B EN Z V}}
}
