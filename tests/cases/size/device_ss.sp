* One finger of each type off at ss_100C_1v60, with the drain and source of a
* contacted diffusion: 0.055 um gate to licon, 0.17 um licon and 0.06 um
* diffusion past it give 0.285 um, so W = 1.0 um has 0.285 um2 and 2.57 um,
* and W = 0.42 um has 0.1197 um2 and 1.41 um.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" ss
.options gmin=1e-15 abstol=1e-15
.temp 100
v_supply supply 0 1.6
v_pfet pfet_drain 0 0
x_pfet pfet_drain supply supply supply sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25 ad=0.285 as=0.285 pd=2.57 ps=2.57
v_nfet nfet_drain 0 1.6
x_nfet nfet_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.end
