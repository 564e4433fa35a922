v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 80 -40 120 {lab=einvn_VGND}
N 40 80 40 120 {lab=einvn_VNB}
N 40 -80 40 -120 {lab=einvn_VPB}
N -40 -80 -40 -120 {lab=einvn_VPWR}
N 560 80 560 120 {lab=ebufn_VGND}
N 640 80 640 120 {lab=ebufn_VNB}
N 640 -80 640 -120 {lab=ebufn_VPB}
N 560 -80 560 -120 {lab=ebufn_VPWR}
N -40 480 -40 520 {lab=mux2_VGND}
N 40 480 40 520 {lab=mux2_VNB}
N 40 320 40 280 {lab=mux2_VPB}
N -40 320 -40 280 {lab=mux2_VPWR}
N 560 560 560 600 {lab=mux4_VGND}
N 640 560 640 600 {lab=mux4_VNB}
N 640 320 640 280 {lab=mux4_VPB}
N 560 320 560 280 {lab=mux4_VPWR}
N 0 860 0 900 {lab=tap_VGND}
N 0 740 0 700 {lab=tap_VPWR}
N 300 860 300 900 {lab=fill1_VGND}
N 300 740 300 700 {lab=fill1_VPWR}
N 600 860 600 900 {lab=fill2_VGND}
N 600 740 600 700 {lab=fill2_VPWR}
C {axtune_einvn_1/axtune_einvn_1.sym} 0 0 0 0 {name=xeinvn}
C {devices/ipin.sym} -120 -20 0 0 {name=p1 lab=einvn_A}
C {devices/ipin.sym} -120 20 0 0 {name=p2 lab=einvn_TE_B}
C {devices/iopin.sym} -40 120 0 1 {name=p3 lab=einvn_VGND}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=einvn_VNB}
C {devices/iopin.sym} 40 -120 0 0 {name=p5 lab=einvn_VPB}
C {devices/iopin.sym} -40 -120 0 1 {name=p6 lab=einvn_VPWR}
C {devices/opin.sym} 120 0 0 0 {name=p7 lab=einvn_Z}
C {axtune_ebufn_2/axtune_ebufn_2.sym} 600 0 0 0 {name=xebufn}
C {devices/ipin.sym} 480 -20 0 0 {name=p8 lab=ebufn_A}
C {devices/ipin.sym} 480 20 0 0 {name=p9 lab=ebufn_TE_B}
C {devices/iopin.sym} 560 120 0 1 {name=p10 lab=ebufn_VGND}
C {devices/iopin.sym} 640 120 0 0 {name=p11 lab=ebufn_VNB}
C {devices/iopin.sym} 640 -120 0 0 {name=p12 lab=ebufn_VPB}
C {devices/iopin.sym} 560 -120 0 1 {name=p13 lab=ebufn_VPWR}
C {devices/opin.sym} 720 0 0 0 {name=p14 lab=ebufn_Z}
C {axtune_mux2_1/axtune_mux2_1.sym} 0 400 0 0 {name=xmux2}
C {devices/ipin.sym} -120 360 0 0 {name=p15 lab=mux2_A0}
C {devices/ipin.sym} -120 380 0 0 {name=p16 lab=mux2_A1}
C {devices/ipin.sym} -120 420 0 0 {name=p17 lab=mux2_S}
C {devices/iopin.sym} -40 520 0 1 {name=p18 lab=mux2_VGND}
C {devices/iopin.sym} 40 520 0 0 {name=p19 lab=mux2_VNB}
C {devices/iopin.sym} 40 280 0 0 {name=p20 lab=mux2_VPB}
C {devices/iopin.sym} -40 280 0 1 {name=p21 lab=mux2_VPWR}
C {devices/opin.sym} 120 400 0 0 {name=p22 lab=mux2_X}
C {axtune_mux4_1/axtune_mux4_1.sym} 600 440 0 0 {name=xmux4}
C {devices/ipin.sym} 480 360 0 0 {name=p23 lab=mux4_A0}
C {devices/ipin.sym} 480 380 0 0 {name=p24 lab=mux4_A1}
C {devices/ipin.sym} 480 400 0 0 {name=p25 lab=mux4_A2}
C {devices/ipin.sym} 480 420 0 0 {name=p26 lab=mux4_A3}
C {devices/ipin.sym} 480 460 0 0 {name=p27 lab=mux4_S0}
C {devices/ipin.sym} 480 480 0 0 {name=p28 lab=mux4_S1}
C {devices/iopin.sym} 560 600 0 1 {name=p29 lab=mux4_VGND}
C {devices/iopin.sym} 640 600 0 0 {name=p30 lab=mux4_VNB}
C {devices/iopin.sym} 640 280 0 0 {name=p31 lab=mux4_VPB}
C {devices/iopin.sym} 560 280 0 1 {name=p32 lab=mux4_VPWR}
C {devices/opin.sym} 720 440 0 0 {name=p33 lab=mux4_X}
C {axtune_tap_1/axtune_tap_1.sym} 0 800 0 0 {name=xtap}
C {devices/iopin.sym} 0 900 0 0 {name=p34 lab=tap_VGND}
C {devices/iopin.sym} 0 700 0 0 {name=p35 lab=tap_VPWR}
C {axtune_fill_1/axtune_fill_1.sym} 300 800 0 0 {name=xfill1}
C {devices/iopin.sym} 300 900 0 0 {name=p36 lab=fill1_VGND}
C {devices/iopin.sym} 300 700 0 0 {name=p37 lab=fill1_VPWR}
C {axtune_fill_2/axtune_fill_2.sym} 600 800 0 0 {name=xfill2}
C {devices/iopin.sym} 600 900 0 0 {name=p38 lab=fill2_VGND}
C {devices/iopin.sym} 600 700 0 0 {name=p39 lab=fill2_VPWR}
