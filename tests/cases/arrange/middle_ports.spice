* Each output is the middle node of one row only, used once, so only its
* being a port calls for a contact.
.subckt middle_ports A B VGND VNB VPB VPWR X Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B X:O Y:O
XMP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_B VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_A X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_B VGND B X VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
