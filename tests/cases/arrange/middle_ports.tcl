set name middle_ports
set kind logic
set function {Y = !(A & B) pulled up only, X = A | B pulled down only}
set pins {
    A    {direction input  side left}
    B    {direction input  side right}
    X    {direction output side right}
    Y    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    pull_up   {XMP_A XMP_B}
    pull_down {XMN_A XMN_B}
}
set area_bound 4
