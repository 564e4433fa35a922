.subckt axtune_einvn_1 A TE_B VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
