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
N 1160 80 1160 120 {lab=einvp_VGND}
N 1240 80 1240 120 {lab=einvp_VNB}
N 1240 -80 1240 -120 {lab=einvp_VPB}
N 1160 -80 1160 -120 {lab=einvp_VPWR}
N 1160 480 1160 520 {lab=mux2i_VGND}
N 1240 480 1240 520 {lab=mux2i_VNB}
N 1240 320 1240 280 {lab=mux2i_VPB}
N 1160 320 1160 280 {lab=mux2i_VPWR}
N 1160 880 1160 920 {lab=mux2_2_VGND}
N 1240 880 1240 920 {lab=mux2_2_VNB}
N 1240 720 1240 680 {lab=mux2_2_VPB}
N 1160 720 1160 680 {lab=mux2_2_VPWR}
N 1760 1280 1760 1320 {lab=ebufn1_VGND}
N 1840 1280 1840 1320 {lab=ebufn1_VNB}
N 1840 1120 1840 1080 {lab=ebufn1_VPB}
N 1760 1120 1760 1080 {lab=ebufn1_VPWR}
N 1760 1680 1760 1720 {lab=ebufn4_VGND}
N 1840 1680 1840 1720 {lab=ebufn4_VNB}
N 1840 1520 1840 1480 {lab=ebufn4_VPB}
N 1760 1520 1760 1480 {lab=ebufn4_VPWR}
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
C {axtune_einvp_1/axtune_einvp_1.sym} 1200 0 0 0 {name=xeinvp}
C {devices/ipin.sym} 1080 -20 0 0 {name=p40 lab=einvp_A}
C {devices/ipin.sym} 1080 20 0 0 {name=p41 lab=einvp_TE}
C {devices/iopin.sym} 1160 120 0 1 {name=p42 lab=einvp_VGND}
C {devices/iopin.sym} 1240 120 0 0 {name=p43 lab=einvp_VNB}
C {devices/iopin.sym} 1240 -120 0 0 {name=p44 lab=einvp_VPB}
C {devices/iopin.sym} 1160 -120 0 1 {name=p45 lab=einvp_VPWR}
C {devices/opin.sym} 1320 0 0 0 {name=p46 lab=einvp_Z}
C {axtune_mux2i_1/axtune_mux2i_1.sym} 1200 400 0 0 {name=xmux2i}
C {devices/ipin.sym} 1080 360 0 0 {name=p47 lab=mux2i_A0}
C {devices/ipin.sym} 1080 380 0 0 {name=p48 lab=mux2i_A1}
C {devices/ipin.sym} 1080 420 0 0 {name=p49 lab=mux2i_S}
C {devices/iopin.sym} 1160 520 0 1 {name=p50 lab=mux2i_VGND}
C {devices/iopin.sym} 1240 520 0 0 {name=p51 lab=mux2i_VNB}
C {devices/iopin.sym} 1240 280 0 0 {name=p52 lab=mux2i_VPB}
C {devices/iopin.sym} 1160 280 0 1 {name=p53 lab=mux2i_VPWR}
C {devices/opin.sym} 1320 400 0 0 {name=p54 lab=mux2i_Y}
C {axtune_mux2_2/axtune_mux2_2.sym} 1200 800 0 0 {name=xmux2_2}
C {devices/ipin.sym} 1080 760 0 0 {name=p55 lab=mux2_2_A0}
C {devices/ipin.sym} 1080 780 0 0 {name=p56 lab=mux2_2_A1}
C {devices/ipin.sym} 1080 820 0 0 {name=p57 lab=mux2_2_S}
C {devices/iopin.sym} 1160 920 0 1 {name=p58 lab=mux2_2_VGND}
C {devices/iopin.sym} 1240 920 0 0 {name=p59 lab=mux2_2_VNB}
C {devices/iopin.sym} 1240 680 0 0 {name=p60 lab=mux2_2_VPB}
C {devices/iopin.sym} 1160 680 0 1 {name=p61 lab=mux2_2_VPWR}
C {devices/opin.sym} 1320 800 0 0 {name=p62 lab=mux2_2_X}
C {axtune_tap_1/axtune_tap_1.sym} 0 800 0 0 {name=xtap}
C {devices/iopin.sym} 0 900 0 0 {name=p34 lab=tap_VGND}
C {devices/iopin.sym} 0 700 0 0 {name=p35 lab=tap_VPWR}
C {axtune_fill_1/axtune_fill_1.sym} 300 800 0 0 {name=xfill1}
C {devices/iopin.sym} 300 900 0 0 {name=p36 lab=fill1_VGND}
C {devices/iopin.sym} 300 700 0 0 {name=p37 lab=fill1_VPWR}
C {axtune_fill_2/axtune_fill_2.sym} 600 800 0 0 {name=xfill2}
C {devices/iopin.sym} 600 900 0 0 {name=p38 lab=fill2_VGND}
C {devices/iopin.sym} 600 700 0 0 {name=p39 lab=fill2_VPWR}
C {axtune_ebufn_1/axtune_ebufn_1.sym} 1800 1200 0 0 {name=xebufn1}
C {devices/ipin.sym} 1680 1180 0 0 {name=p63 lab=ebufn1_A}
C {devices/ipin.sym} 1680 1220 0 0 {name=p64 lab=ebufn1_TE_B}
C {devices/iopin.sym} 1760 1320 0 1 {name=p65 lab=ebufn1_VGND}
C {devices/iopin.sym} 1840 1320 0 0 {name=p66 lab=ebufn1_VNB}
C {devices/iopin.sym} 1840 1080 0 0 {name=p67 lab=ebufn1_VPB}
C {devices/iopin.sym} 1760 1080 0 1 {name=p68 lab=ebufn1_VPWR}
C {devices/opin.sym} 1920 1200 0 0 {name=p69 lab=ebufn1_Z}
C {axtune_ebufn_4/axtune_ebufn_4.sym} 1800 1600 0 0 {name=xebufn4}
C {devices/ipin.sym} 1680 1580 0 0 {name=p70 lab=ebufn4_A}
C {devices/ipin.sym} 1680 1620 0 0 {name=p71 lab=ebufn4_TE_B}
C {devices/iopin.sym} 1760 1720 0 1 {name=p72 lab=ebufn4_VGND}
C {devices/iopin.sym} 1840 1720 0 0 {name=p73 lab=ebufn4_VNB}
C {devices/iopin.sym} 1840 1480 0 0 {name=p74 lab=ebufn4_VPB}
C {devices/iopin.sym} 1760 1480 0 1 {name=p75 lab=ebufn4_VPWR}
C {devices/opin.sym} 1920 1600 0 0 {name=p76 lab=ebufn4_Z}
