+ L=0.15 W=0.42 nf=1 m=1
.subckt inv_like A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
