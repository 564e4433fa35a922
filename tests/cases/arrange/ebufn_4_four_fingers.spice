.subckt axtune_ebufn_4 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMP_INV_A AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMP_INV_TE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMP_A Z AB up_middle VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.36 nf=4 m=1
XMP_TE up_middle TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.36 nf=4 m=1
XMN_INV_A AB A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMN_INV_TE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMN_A Z AB down_middle VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 m=1
XMN_TE down_middle TE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 m=1
.ends
