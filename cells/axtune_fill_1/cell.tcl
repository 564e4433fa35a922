set name axtune_fill_1
set kind fill
set function {}
set tracks 1

set pins {
    VPWR {direction power  side both}
    VGND {direction ground side both}
}
