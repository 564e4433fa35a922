v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MP_INV_A
W=1.12
L=0.17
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
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l5 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN_INV_A
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MN_INV_TE
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l14 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MP_A0
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l17 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l19 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -400 0 0 {name=MP_TE0
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l21 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l22 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MN_A0
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l25 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l26 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MN_TE0
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l29 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -400 0 0 {name=MP_A1
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l33 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l34 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l35 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -400 0 0 {name=MP_TE1
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l37 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l38 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l39 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MN_A1
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l41 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l42 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l43 sig_type=std_logic lab=down1}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=MN_TE1
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l45 sig_type=std_logic lab=down1}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l46 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -400 0 0 {name=MP_A2
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l49 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l50 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l51 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -400 0 0 {name=MP_TE2
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l53 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l54 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l55 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MN_A2
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l57 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l58 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l59 sig_type=std_logic lab=down2}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -150 0 0 {name=MN_TE2
W=0.45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l61 sig_type=std_logic lab=down2}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l62 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {devices/ipin.sym} 0 -700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -670 0 0 {name=p2 lab=TE_B}
C {devices/iopin.sym} 0 -640 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 0 -610 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 0 -580 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 0 -550 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 0 -520 0 0 {name=p7 lab=Z}
