pass gate input leak at tt 25 C 1.80 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options gmin=1e-15 abstol=1e-15
.temp 25
.param vdd=1.8

* SUPPLIES
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0

* INPUTS
VS S 0 0
VS_B S_B 0 {vdd}
VA0 A0 0 0
VA1 A1 0 {vdd}
* Zero-volt probes split the A1 current between the two off devices.
VNFET_PROBE A1 a1_nfet 0
VPFET_PROBE A1 a1_pfet 0

* TRANSMISSION GATES
XN0 join S_B A0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 m=1
XP0 join S A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 nf=1 m=1
XN1 join S a1_nfet VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 m=1
XP1 join S_B a1_pfet VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 nf=1 m=1

* OUTPUT INVERTER
XN2 Y join VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 m=1
XP2 Y join VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 nf=1 m=1

.control
set num_threads=1
* Without the kit's compatibility mode the ss nfet leaks about 40 % more.
if $?ngbehavior eq 0
  echo error: ngbehavior is not set, the .spiceinit beside this deck was not read
  quit 1
end
op
let a1_source_out = -i(VA1)*1e12
let a0_source_in = i(VA0)*1e12
let a1_off_nfet = i(VNFET_PROBE)*1e12
let a1_off_pfet = i(VPFET_PROBE)*1e12
let supply_drawn = -(i(VPWR)+i(VPB))*1e12
let ground_returned = (i(VGND)+i(VNB))*1e12
let leakage = supply_drawn
if ground_returned > supply_drawn
  let leakage = ground_returned
end
let a1_over_leakage = a1_source_out/leakage
print a1_source_out a0_source_in a1_off_nfet a1_off_pfet
print supply_drawn ground_returned leakage a1_over_leakage
.endc

.end
