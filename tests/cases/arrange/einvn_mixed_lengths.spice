* einvn_1 with gate lengths that differ within one gate column (A) and within
* a shared column (TE_B over TE), as the sizing loop may set them
.subckt einvn_mixed_lengths A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMP_INV TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_INV TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_A up_middle A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=1 nf=1 m=1
XMP_TE Z TE_B up_middle VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XMN_TE Z TE down_middle VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 m=1
XMN_A down_middle A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
