set name tgate_mux
set kind logic
set function {X = S ? A1 : A0}
set pins {
    A0   {direction input  side left}
    A1   {direction input  side left}
    S    {direction input  side top}
    X    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    select {XMP_INV XMN_INV}
    pass   {XMP_0 XMN_0 XMP_1 XMN_1}
}
set area_bound 8
