set name shared_cycle
set kind logic
set function {Y = !(P & M & N & Q) when both stacks conduct}
set pins {
    P    {direction input  side left}
    Q    {direction input  side left}
    M    {direction input  side top}
    N    {direction input  side top}
    Y    {direction output side right}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    pull_up   {XMP_P XMP_M XMP_N XMP_Q}
    pull_down {XMN_Q XMN_M XMN_N XMN_P}
}
set area_bound 6
