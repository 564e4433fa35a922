set name fill_like
set kind fill
set function {}
set tracks 2

set pins {
    VPWR {direction power  side both}
    VGND {direction ground side both}
}
