* Four-high stacks whose outer gates come in opposite orders in the two
* rows, so that both shared columns of two nets cut their poly the other way
* round (design review R15).
.subckt shared_cycle P Q M N VGND VNB VPB VPWR Y
*.PININFO P:I Q:I M:I N:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP_P up_a P VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_M up_b M up_a VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_N up_c N up_b VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_Q Y Q up_c VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_Q down_a Q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_M down_b M down_a VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_N down_c N down_b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_P Y P down_c VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
