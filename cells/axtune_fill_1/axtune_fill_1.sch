v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -500 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 0 -470 0 0 {name=p2 lab=VPWR}
