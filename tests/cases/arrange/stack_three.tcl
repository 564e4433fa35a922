set name stack_three
set kind logic
set function {Y = !(A & B & C)}
set pins {
    A    {direction input  side left}
    B    {direction input  side top}
    C    {direction input  side right}
    Y    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    pull_up   {XMP_A XMP_B XMP_C}
    pull_down {XMN_A XMN_B XMN_C}
}
set area_bound 4
