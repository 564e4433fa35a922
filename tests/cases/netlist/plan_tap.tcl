set name tap_like
set kind tap
set function {}
set pins {
    VPWR {direction power  side both}
    VGND {direction ground side both}
}
