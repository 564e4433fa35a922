.subckt axtune_ebufn_4 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMP_INV_A AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMP_INV_TE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMP_A0 Z AB up0 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMP_TE0 up0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMP_A1 Z AB up1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMP_TE1 up1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMP_A2 Z AB up2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMP_TE2 up2 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=1 m=1
XMN_INV_A AB A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_INV_TE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_A0 Z AB down0 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_TE0 down0 TE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_A1 Z AB down1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_TE1 down1 TE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_A2 Z AB down2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMN_TE2 down2 TE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
.ends
