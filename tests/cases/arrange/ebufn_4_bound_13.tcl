set name axtune_ebufn_4
set kind logic
set function {Z = TE_B ? z : A}
set pins {
    A    {direction input  side left}
    TE_B {direction input  side top}
    Z    {direction output side right three_state TE_B}
    VPWR {direction power  side both}
    VGND {direction ground side both}
    VPB  {direction power  side both}
    VNB  {direction ground side both}
}
set groups {
    output_data_pull_up     {MP_A}
    output_enable_pull_up   {MP_TE}
    output_data_pull_down   {MN_A}
    output_enable_pull_down {MN_TE}
    data_inverter_pull_up   {MP_INV_A}
    data_inverter_pull_down {MN_INV_A}
    enable_inverter_pull_up   {MP_INV_TE}
    enable_inverter_pull_down {MN_INV_TE}
}
set area_bound 13
