.subckt axtune_mux2_1 A0 A1 S VGND VNB VPB VPWR X
.ends
.subckt axtune_einvn_1 A TE_B VGND VNB VPB VPWR Z
.ends
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
.ends
