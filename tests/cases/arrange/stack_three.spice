* A three-input NAND, whose pull-down is a three-high series stack (design review R16)
.subckt stack_three A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_B Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_C Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_A Y A lower_a VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_B lower_a B lower_b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_C lower_b C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
