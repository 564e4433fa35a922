set name axtune_tap_1
set kind tap
set function {}

set pins {
    VPWR {direction power  side both}
    VGND {direction ground side both}
}
