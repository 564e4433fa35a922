v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MP_S0B
W=0.85
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -400 0 0 {name=MP_S1B
W=0.85
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l5 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MP_S0_A0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l9 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -400 0 0 {name=MP_A0
W=0.51
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l13 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l14 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l15 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -150 0 0 {name=MP_S0B_A1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l17 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l18 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -150 0 0 {name=MP_A1
W=0.51
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l21 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l23 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -150 0 0 {name=MP_S0_A2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l25 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l26 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -150 0 0 {name=MP_A2
W=0.51
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l29 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l31 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MP_S0B_A3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l33 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 180 100 0 0 {name=l34 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 70 0 1 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 100 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 100 0 0 {name=MP_A3
W=0.51
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 130 0 1 {name=l37 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l38 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 520 70 0 1 {name=l39 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 520 100 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 100 0 0 {name=MP_S1_M0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 1 {name=l41 sig_type=std_logic lab=up4}
C {devices/lab_pin.sym} 780 100 0 0 {name=l42 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 100 0 0 {name=MP_M0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l46 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l47 sig_type=std_logic lab=up4}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 350 0 0 {name=MP_S1B_M1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 380 0 1 {name=l49 sig_type=std_logic lab=up5}
C {devices/lab_pin.sym} 180 350 0 0 {name=l50 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 220 320 0 1 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 350 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 350 0 0 {name=MP_M1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 380 0 1 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l54 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 520 320 0 1 {name=l55 sig_type=std_logic lab=up5}
C {devices/lab_pin.sym} 520 350 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MN_S0B
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 320 0 1 {name=l57 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 780 350 0 0 {name=l58 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 820 380 0 1 {name=l59 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 350 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MN_S1B
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l61 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l62 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN_S0B_A0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l65 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 630 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 600 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN_A0
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 1 {name=l69 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 520 630 0 1 {name=l71 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 520 600 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN_S0_A1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 1 {name=l73 sig_type=std_logic lab=down1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 820 630 0 1 {name=l75 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 600 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MN_A1
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l77 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l78 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l79 sig_type=std_logic lab=down1}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MN_S0B_A2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 820 0 1 {name=l81 sig_type=std_logic lab=down2}
C {devices/lab_pin.sym} 180 850 0 0 {name=l82 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 880 0 1 {name=l83 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 850 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=MN_A2
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 820 0 1 {name=l85 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 480 850 0 0 {name=l86 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 520 880 0 1 {name=l87 sig_type=std_logic lab=down2}
C {devices/lab_pin.sym} 520 850 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MN_S0_A3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 820 0 1 {name=l89 sig_type=std_logic lab=down3}
C {devices/lab_pin.sym} 780 850 0 0 {name=l90 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 820 880 0 1 {name=l91 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 850 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=MN_A3
W=0.42
L=0.17
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 820 0 1 {name=l93 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l94 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l95 sig_type=std_logic lab=down3}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MN_S1B_M0
W=0.46
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l97 sig_type=std_logic lab=down4}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l99 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MN_M0
W=0.46
L=0.16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l101 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l102 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l103 sig_type=std_logic lab=down4}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l104 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MN_S1_M1
W=0.46
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l105 sig_type=std_logic lab=down5}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l106 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l107 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l108 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MN_M1
W=0.46
L=0.16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l109 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l110 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l111 sig_type=std_logic lab=down5}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l112 sig_type=std_logic lab=VNB}
C {devices/ipin.sym} 0 -700 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -670 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 0 -640 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} 0 -610 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} 0 -580 0 0 {name=p5 lab=S0}
C {devices/ipin.sym} 0 -550 0 0 {name=p6 lab=S1}
C {devices/iopin.sym} 0 -520 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} 0 -490 0 0 {name=p8 lab=VNB}
C {devices/iopin.sym} 0 -460 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} 0 -430 0 0 {name=p10 lab=VPWR}
C {devices/opin.sym} 0 -400 0 0 {name=p11 lab=X}
