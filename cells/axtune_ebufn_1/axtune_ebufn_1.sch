v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MP_INV_A
W=0.68
L=0.2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -400 0 0 {name=MP_INV_TE
W=0.66
L=0.36
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l5 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MP_A
W=1.0
L=0.16
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l9 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l11 sig_type=std_logic lab=up_middle}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -400 0 0 {name=MP_TE
W=1.0
L=0.2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l13 sig_type=std_logic lab=up_middle}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l14 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN_INV_A
W=0.42
L=0.16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l17 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MN_INV_TE
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l21 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MN_A
W=0.49
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l25 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l26 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 sig_type=std_logic lab=down_middle}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MN_TE
W=0.49
L=0.16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l29 sig_type=std_logic lab=down_middle}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {devices/ipin.sym} 0 -700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -670 0 0 {name=p2 lab=TE_B}
C {devices/iopin.sym} 0 -640 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 0 -610 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 0 -580 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 0 -550 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 0 -520 0 0 {name=p7 lab=Z}
