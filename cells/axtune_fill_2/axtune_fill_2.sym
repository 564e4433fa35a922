v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 0 60 0 40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
T {VGND} 0 25 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {axtune_fill_2} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 100 -55 0 1 0.2 0.2 {}
