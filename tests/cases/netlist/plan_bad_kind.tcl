set name inv_like
set kind spacer
set function {Y = !A}
set pins {
    A    {direction input  side left}
    Y    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    pull_up   {XMP}
    pull_down {XMN}
}
set area_bound 4
