v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -40 80 -40 60 {}
L 4 40 80 40 60 {}
L 4 40 -80 40 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 100 0 120 0 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TE_B dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=VGND dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VNB dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VPB dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VPWR dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=Z dir=out}
T {A} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {TE_B} -95 20 0 0 0.2 0.2 {vcenter=true}
T {VGND} -40 45 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 45 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VPWR} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {Z} 95 0 0 1 0.2 0.2 {vcenter=true}
T {axtune_ebufn_1} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 100 -75 0 1 0.2 0.2 {}
