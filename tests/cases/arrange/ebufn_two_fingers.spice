.subckt axtune_ebufn_2 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMP_INV_A AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
XMP_INV_TE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
XMP_A up_middle AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=2 m=1
XMP_TE Z TE_B up_middle VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=2 m=1
XMN_INV_A AB A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_INV_TE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_A down_middle AB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XMN_TE Z TE down_middle VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
.ends
