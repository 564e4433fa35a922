# axtune

axtune is a library of pitch-matched SKY130 bus-multiplexer cells and the Tcl tool that makes them. The cells are sized for the lowest sleep leakage, and each one fits the 4.08 um slice pitch of a datapath. The source of a cell is a transistor-level xschem schematic. axtune lays the cell out by the polycell method of "A Polycell Layout Method with Automatic Cell Generation" (section 3, part 3), has Magic draw it, and writes its LEF.

The design is in the project's architecture note and design review, and `doc/design_review.rst` holds the review table with the latest result of each finding. This release step holds the generator core, the nine logic cells (`axtune_einvn_1`, `axtune_mux2_1`, `axtune_ebufn_2`, `axtune_mux4_1`, `axtune_einvp_1`, `axtune_mux2i_1`, `axtune_mux2_2`, `axtune_ebufn_1` and `axtune_ebufn_4`), the tap cell `axtune_tap_1`, the fill cells `axtune_fill_1` and `axtune_fill_2`, the characteriser that writes the logic cells' Liberty at two corners and their Verilog models, the sizing loop, an xschem symbol for every cell, a datasheet for every logic cell, and the 16-bit bus slices `bus4_16` and `bus2_16`, placed by axtune and routed by OpenROAD side by side in one block.

## Cells

The generator places gates and diffusion contacts at the kit's rule distances on Magic's 5 nm grid. Only the pins and the cell width sit on the 0.46 um track grid. Each plan report, `build/plan/CELL.report`, splits the width into gate pitches, contacts, width changes, uncontacted nodes, diffusion breaks, end margins, channel clearances and the rounding to whole tracks, and compares the width with the area bound in `cells/CELL/cell.tcl`. The bound is the hd neighbour's width in whole tracks. A cell over its bound still builds, and `signoff/pending` must then hold a width row for it.

These widths come from the plan reports of `make update` in the work tree of the commit that wrote axtune_einvp_1's sizes back, and those of axtune_ebufn_1 and axtune_ebufn_4 from `make update` in the work tree of the commit that wrote theirs back.

| cell | width (um) | tracks | bound (tracks) | hd neighbour (um) |
|---|---|---|---|---|
| axtune_einvn_1 | 2.30 | 5 | 5 | 2.30 |
| axtune_mux2_1 | 4.14 | 9 | 9 | 4.14 |
| axtune_ebufn_2 | 4.14 | 9 | 9 | 4.14 |
| axtune_mux4_1 | 9.66 | 21 | 21 | 9.66 |
| axtune_einvp_1 | 2.30 | 5 | 5 | 2.30 |
| axtune_mux2i_1 | 3.68 | 8 | 8 | 3.68 |
| axtune_mux2_2 | 4.14 | 9 | 9 | 4.14 |
| axtune_ebufn_1 | 3.68 | 8 | 8 | 3.68 |
| axtune_ebufn_4 | 5.98 | 13 | 13 | 5.98 |
| axtune_tap_1 | 0.46 | 1 | none | none |
| axtune_fill_1 | 0.46 | 1 | none | none |
| axtune_fill_2 | 0.92 | 2 | none | none |

The width of axtune_einvn_1 splits into contacts 0.43, width changes 0.58, uncontacted nodes 0.36, end margins 0.56, channel clearances 0.31 and rounding 0.06 um. That of axtune_mux2_1 splits into contacts 1.775, width changes 0.485, uncontacted nodes 0.73, end margins 0.56 and channel clearances 0.59 um. That of axtune_ebufn_2 splits into contacts 1.415, width changes 1.44, end margins 0.56, channel clearances 0.485 and rounding 0.24 um, and that of axtune_mux4_1 into gate pitches 0.82, contacts 2.79, width changes 2.505, uncontacted nodes 1.445, end margins 0.56, channel clearances 1.15 and rounding 0.39 um. axtune_einvp_1 splits into contacts 0.44, width changes 0.505, uncontacted nodes 0.39, end margins 0.56, channel clearances 0.285 and rounding 0.12 um, axtune_mux2i_1 into contacts 1.295, width changes 0.49, uncontacted nodes 0.72, end margins 0.56 and channel clearances 0.615 um, and axtune_mux2_2 into contacts 1.775, width changes 0.485, uncontacted nodes 0.73, end margins 0.56 and channel clearances 0.59 um. axtune_ebufn_1 splits into contacts 1.015, width changes 0.605, uncontacted nodes 0.39, a diffusion break 0.56, end margins 0.56, channel clearances 0.18 and rounding 0.37 um. axtune_ebufn_4 is in the table below. The channel clearances keep poly pads, li1 branches and met1 landings of different nets apart where the diffusion rules alone would put them closer. Every cell is within its bound.

Before the arrangement search, axtune_ebufn_2 was 11 tracks at its first sizes, against the bound of 9. At those sizes the search ends complete at 10 tracks after 956 nodes, and the cell now reaches 9 tracks with its enable devices at the rails (below). In the plan reports of the clean-clone run of `.ci/run` at 52d9629 no cell searches, since each greedy choice is within its bound, and the plan step takes 0.12 (einvn_1), 0.35 (mux2_1), 0.49 (ebufn_2) and 1.16 CPU-seconds (mux4_1).

axtune_mux2_1 is two clocked inverters into an inner node and an output inverter, with each branch's select device at the rail. `cells/axtune_mux2_1/cell.tcl` says why. Its output stage is 0.75 um (pfet) and 0.5 um (nfet), the widest whose channel still routes.

axtune_ebufn_2 inverts A and TE_B and drives Z from a stack of two pfets and two nfets with the enable devices at the rails, as in the kit cell. Each device of the stack is written in the schematic with `nf=2`, and the generator folds it into two fingers of W/2 before it builds the graphs, so each finger is an edge of the cover. A finger must be at least 0.42 um. The node between the pull-up fingers goes over the cell on the spill track. Its li1 straps rise from licons that stop short of the channel, as those of a supply strap do, so that they clear a gate pad on the top channel track. The first drawing put the enable devices next to Z, which leaves fewer pfet drains at 0 V in sleep, but that order has no nine-track point strong enough for the delay bound. `cells/axtune_ebufn_2/cell.tcl` gives the figures of both orders.

axtune_mux4_1 selects by S0 with four clocked inverters onto two inner nodes and by S1 with two more clocked inverters, which drive X. Each network is one Euler path of 14 edges. Its output stage is a stack of two at 0.84 um (pfets) and 0.5 um (nfets), the widest at which its channel routes within the 21 tracks of the hd cell. `cells/axtune_mux4_1/cell.tcl` says why it does not use the hd cell's transmission gates.

axtune_einvp_1 is axtune_einvn_1 with the enable inverted. Its enable inverter makes TE_B from TE, so in sleep (TE = 0) that inverter's output sits at VPWR and adds no pfet drain at 0 V. The output stack keeps the enable devices next to Z, as in axtune_einvn_1.

axtune_mux2i_1 is the two clocked inverters of axtune_mux2_1 driving Y directly, with the select devices at the rails. The sizing loop kept the stacks at the starting 1.0 um (pfets) and 0.6 um (nfets) and sized only the select inverter. Of the 214 moves that it tried on the four stack groups, 208 took the cell over its bound of 8 tracks, 2 did not route, 2 were over the delay bound and the other 2 leaked more.

axtune_mux2_2 is axtune_mux2_1 with a stronger output inverter for 20 fF. Two fingers per output device take 11 tracks in every plan that we tried, so the output is one finger of each, 1.5 um (pfet) over 0.71 um (nfet), with inner pfets of 0.6 um so that the channel still routes in 9 tracks. `cells/axtune_mux2_2/cell.tcl` gives the plans that we scanned.

axtune_ebufn_1 is axtune_ebufn_2 with single fingers. It started from the kit's sizes at 7 tracks, and its sizing run ended at 8, the width of the kit cell. Its rows hold two sub-cells each, the inverter of A and the rest, with a diffusion break between them.

axtune_ebufn_4 drives Z from three stacks side by side, each an enable pfet at VPWR and a data pfet at Z over a data nfet at Z and an enable nfet at VGND. Each stack has middle nets of its own, so a middle node joins only its two gates, needs no contact and no channel track, and is drawn at the poly spacing. A four-finger draft with one middle net a row, as in axtune_ebufn_2, takes 16 tracks against 13, and `tests/arrange.test` plans both and prints their width breakdowns. The third column comes from the plan report of `make update` in the work tree of 631ee53, on the sized cell. Lengths are in um.

| part | four-finger draft, 0.84 / 0.42 um | three stacks at the start, 1.20 / 0.45 um | three stacks, sized |
|---|---|---|---|
| contacts | 4.300 | 2.150 | 2.220 |
| width changes | 1.425 | 0.475 | 0.525 |
| uncontacted nodes | 0 | 1.080 | 1.080 |
| diffusion breaks | 0 | 0.560 | 0.560 |
| end margins | 0.560 | 0.560 | 0.560 |
| channel clearances | 1.000 | 0.680 | 0.630 |
| rounding | 0.075 | 0.015 | 0.405 |
| width | 7.36 (16 tracks) | 5.52 (12 tracks) | 5.98 (13 tracks) |

The 4.08 um height leaves room for fewer and wider fingers than the kit's, one pfet finger up to 1.62 um and one nfet finger up to 1.46 um, but each costs channel tracks. A poly pad keeps 0.32 um from pfet and 0.275 um from nfet diffusion, so five channel tracks run over the stack only while its pfet and the widest nfet together are at most 1.655 um, and no three-stack plan with a larger sum that we tried routed. We spend the sum on the pfets, 1.20 um over 0.45 um, because the slowest arc is A rising, which needs the pull-up and the falling AB edge that the inverter's nfet drives into the data gates. At 1.055 um over 0.6 um that arc was 1.13 times the kit's at both corners, and at 1.20 um over 0.45 um 1.08 (tt) and 1.09 (ss). `cells/axtune_ebufn_4/cell.tcl` gives the plans.

When the channel router refuses an arrangement, the generator repairs it by splitting a shared gate column, moving two shapes of different nets apart, or moving a port pin to its next track. It first takes the narrowest repair of each round for every orientation of the sub-cells. Only when that greedy result is over the area bound, or refused, does a depth-first search over the same repairs run. The search takes the repairs in their sorted order, places each state (an orientation with its columns, clearances and port tracks) once however it was reached, cuts a branch as soon as it is as wide as the best arrangement found, and stops at the first arrangement within the area bound. It ends after 2,000 nodes, counted and never timed, where a node is one placement and at most one channel route. A search that ends at that limit keeps the narrowest arrangement that it found. The plan report gives the nodes used, whether the search was complete, and the plan's CPU time.

The channel between the rows is as high as the narrowest devices allow. A wider device blocks the channel tracks that come within the pad clearance of its diffusion, over its length, so a wide output stage costs tracks only beside itself.

The fill cells hold the rails, the n-well and the implant and HVTP hints of a logic cell across their whole width, so that wells and implants run on through a gap in a row. They have no devices, and their LEF class is `CORE SPACER`. In every cell the implant hints reach 0.19 um past each rail, NSDM at VGND and PSDM at VPWR, as in the kit's cells, and the tap keeps those strips too.

Each cell has an xschem symbol, `cells/CELL/CELL.sym`, so that a schematic above it can place the cell. The symbol of a logic cell is a box with the inputs on the left, the output on the right, VPWR and VPB on top and VGND and VNB below. The tap and fill cells have a smaller box with VPWR on top and VGND below. xschem takes the port order of a cell's `.subckt` from the symbol beside its schematic, in every netlist it writes, the Makefile's too. We therefore list the pins of each symbol in the order that xschem gives the schematic alone. `tests/symbols.test` places all twelve symbols in `tests/cases/symbols/top.sch`, netlists it, and holds each call against the cell's `.subckt` and the pins of its `cell.tcl`.

## Liberty and Verilog

`make` characterises every logic cell at `tt_025C_1v80` and `ss_100C_1v60` into `build/lib/axtune__CORNER.lib`, and writes `build/verilog/CELL.v` from the typical Liberty. The characteriser simulates the very netlists that `signoff extract` writes, with the kit's combined models and ngspice init, gmin at 1e-15, an absolute current tolerance (abstol) of 1e-15 A, and VPB and VNB tied to VPWR and VGND.

Each bench reads the corner's section of the kit's combined library without its legacy discrete models (RF, vpp caps, SONOS and SRAM), which no cell uses. Those took about 6 of the 7 seconds of every ngspice start. The FET models and their parameters are the section's own. We built the Liberty files with the whole section and again without the legacy part, on nproc 8 in the work tree of the commit that made the change. Both files were byte for byte the same, and the characterisation fell from 24.9 to 16.5 CPU-minutes. `make measure` then took 2.25 CPU-minutes, against 10.95 in the clean-clone run of the commit that added it.

- Each arc is one ngspice job with one thread and its own folder under `build/characterise/`. Up to `AXTUNE_JOBS` jobs run at once (default: the number of cores), and each job drives its ngspice through a pipe, changing loads, ramps and side levels with `alter`.
- Tables are indexed by input transition (20 % to 80 %) and output load, with up to two extra points on each axis where a table bends. Delays are timed at 50 %.
- Each transient's largest step is a 1000th of its length, and 1 ps at least.
- Under a `when`, the table is swept at the slowest side vector, chosen from the table's centre and corners.
- Enable arcs start with the output at the opposite rail. A disable arc (TE_B rising, or TE falling in einvp_1) runs from the enable's 50 % point until the output has moved 10 % of the swing, with the nominal load and 100 kohm to the opposite rail.
- Pin capacitance is charge over swing, the largest over the side vectors, and a three-state output's is taken with the driver off.
- Leakage is given for every state, and the cell's figure is the worst state. With the driver off the output is held at 0 and at 1, and the larger counts.
- Internal energy is the charge from VPWR times VDD, less leakage and, for a rising output, the load's C V^2.

The clean-clone run of `.ci/run` at ba40787 characterised the first seven logic cells in these jobs and CPU-minutes, and `make update` in the work tree of 631ee53 the last two. A cell has one job for each arc, one for the pin capacitances and one for the leakage, and a three-state cell two more, for the output capacitance and the held leakage.

| cell | jobs per corner | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| einvn_1 | 7 | 0.38 | 0.33 |
| mux2_1 | 6 | 0.89 | 0.81 |
| ebufn_2 | 7 | 0.66 | 0.77 |
| mux4_1 | 10 | 7.93 | 12.17 |
| einvp_1 | 7 | 0.29 | 0.49 |
| mux2i_1 | 6 | 0.66 | 1.08 |
| mux2_2 | 6 | 0.70 | 1.17 |
| ebufn_1 | 7 | 0.36 | 0.53 |
| ebufn_4 | 7 | 0.59 | 0.89 |

The Verilog model of a cell is its function from `cell.tcl` with a specify block. Each delay is the middle entry of its table in the typical Liberty, and the largest where a pin has several.

`make check` runs our own checks of what signoff does not simulate again: the leakage of every state against an `.op` run whose four supply currents are summed by hand (`benches/check_leakage.sp`), and one einvn_1 disable point against a second simulation (`benches/check_disable_einvn_1.sp`). The leakage bench covers einvn_1, mux2_1 and ebufn_2. The unit tests compare each Verilog delay with its Liberty entry.

Each table names the template of its shape. A delay or transition table of 7 input transitions by 5 loads names `delay_7x5`, and an energy table of that shape names `energy_7x5`. The templates come once each before the cells, the delay templates first, each kind by shape. Their index values are placeholders 1, 2, 3 and so on, since every table gives its own. `make update` at bbcc08f wrote these templates.

| corner | delay templates | energy templates |
|---|---|---|
| tt_025C_1v80 | 5x5, 6x5, 7x5, 7x6, 7x7 | 5x5, 6x5, 7x5, 7x6, 7x7 |
| ss_100C_1v60 | 5x5, 6x5, 7x5, 7x6, 7x7 | 5x5, 6x5, 7x5 |

ABC holds the index count of a table to its template's. When every table named one template of 2 by 2, ABC stopped on an assertion in `Scl_LibertyScanTable` as soon as `abc -liberty` read the file. The writer now refuses a table with more or fewer index values than its template, and a table whose template the file does not hold.

We read the Liberty files with these tools:

- OpenSTA and Yosys read both files in the liberty check of `signoff run`, which fails on any OpenSTA warning. Its Yosys step is `read_liberty -lib` alone, which does not start ABC. In the work tree of bbcc08f, `signoff run signoff/axtune.toml --only liberty` passed 85 of 85 items.
- Yosys and ABC map a 4-bit 4:1 bus multiplexer with a three-state output (`tests/cases/synthesis/bus_mux4.v`) in `make check`, once with the kit's and our `tt_025C_1v80` files and once with both `ss_100C_1v60` files. The test fails unless yosys exits 0 and every cell of its statistics is one of the Liberty files'.
- Yosys reads `slices/bus4_16/bus4_16.v` with our typical file in `make check`, and the area that `stat -liberty` gives must be the sum of the LEF areas of the instances, SIZE width by height.

These are the commands of the test at the typical corner, from the project's root after `make cells characterise`.

```sh
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ours=build/lib/axtune__tt_025C_1v80.lib
yosys -p "read_liberty -lib $kit; read_liberty -lib $ours;
    read_verilog tests/cases/synthesis/bus_mux4.v; proc; tribuf; synth -top bus_mux4;
    techmap -map tests/cases/synthesis/three_state_map.v; techmap; opt;
    abc -liberty $kit -liberty $ours; opt_clean; stat"
yosys -p "read_liberty -lib $ours; read_verilog slices/bus4_16/bus4_16.v;
    hierarchy -check -top bus4_16; stat -liberty $ours"
```

`make check` in the work tree of bbcc08f gave these results.

| run | result |
|---|---|
| bus_mux4, kit and ours at tt_025C_1v80 | 8 cells: 4 axtune_ebufn_2, 4 sky130_fd_sc_hd__mux4_2 |
| bus_mux4, kit and ours at ss_100C_1v60 | 8 cells: 4 axtune_ebufn_2, 4 sky130_fd_sc_hd__mux4_2 |
| bus4_16, `stat -liberty` | 64 cells, 1321.2672 um2 |
| bus4_16, LEF | 16 each of mux4_1, ebufn_2, mux2_1 and einvn_1, 1321.2672 um2 |

Three things in these runs are not what a new user would expect.

- Yosys keeps a three-state output only when `tribuf` runs after `proc`. A plain `synth` takes the z as undefined and maps the multiplexer to four mux4_2 without buffers.
- ABC leaves three-state cells out of its library, so `tests/cases/synthesis/three_state_map.v` puts each three-state buffer on axtune_ebufn_2 before `abc`.
- ABC stops on an assertion in `Abc_SclHashCells` when two of its files hold the same cells, so each of our corners is mapped in a run of its own.

ABC reads our four multiplexers and no three-state cell. In this design it picks the kit's mux4_2 rather than axtune_mux4_1.

## Measurement

`make measure` holds each logic cell against its hd neighbour at `tt_025C_1v80` and `ss_100C_1v60`, to the definitions of the specification's rows, and writes `build/measure/CELL.csv`. Both cells are measured on the netlists that `signoff extract` writes, the hd cell's from the kit's own layout. The kit's Liberty is never used for the comparison.

`make measure` then holds each sized cell's committed chosen point against its sizing record. It fails where a leakage or delay ratio at either corner differs from the record's chosen row by more than 2 %. A cell without a record, or whose chosen point was not written back, is named and not compared.

- Sleep leakage is that of the worst vector, the larger of the current drawn through VPWR and VPB and the current returned through VGND and VNB. A three-state cell counts only the vectors with its driver off, with the output held at 0 and at 1.
- Delay is the largest 50 % to 50 % delay over every data, select and enable arc, both output edges, each at its slowest side state, with a 100 ps ramp (20 % to 80 %) and 10 fF per unit of drive.
- The disable time of a three-state cell runs from the enable's 50 % point (TE_B rising, or TE falling) until the output has moved 10 % of the swing, against 100 kohm to the other rail.
- Energy is that of one rise and one fall through the first input, less leakage and the load's C V^2.
- Area is the LEF width times the 4.08 um bit pitch, for the hd cell too.

`axtune/measure.tcl` uses the characteriser's leakage reduction, its ngspice session and its job runner. Each job is one ngspice process with one thread, in its own folder under `build/measure/`.

The specification's rows judge separate decks, `benches/sleep_CELL.sp`, written by hand. Each deck drives the axtune cell and its hd neighbour from the same inputs and prints `leak_ratio`, `delay_ratio` and the absolute leakage of both cells, `leak` and `hd_leak`. Its post script `benches/leak_agreement.tcl` prints `leak_agreement` and `hd_leak_agreement`, each cell's absolute leakage in the deck over that of `make measure`, which our own rows hold between 0.95 and 1.05. A ratio is only right when both of its currents are, so both cells have a row.

A `meas` that fails in ngspice makes no vector, and the `let` that reads it fails without stopping the deck, so a deck could print a delay from the arcs that it did time. Each deck therefore counts the arcs that it timed in each cell, at every side state and edge, and prints its figures only when the count is whole (4 in einvn_1, einvp_1 and ebufn_2, 12 in the mux2 cells and 128 in mux4_1). It always ends with a line such as `arcs timed: 4 of 4 in axtune_einvp_1, 4 of 4 in sky130_fd_sc_hd__einvp_1`. signoff's spec check also voids a run in which a failed measure feeds other figures. The fault `deck_arc_unmeasured` moves the target of einvp_1's enable arc above the supply, and signoff's spec check must fail on it.

Every operating point and transient of our benches and of the decks is solved to an absolute current tolerance of 1e-15 A, set once in `axtune/template.tcl` for our own benches and in the `[spice]` options of `signoff/axtune.toml` for the decks. ngspice's default of 1 pA is the size of the currents that we measure. With it, the deck of einvp_1 read the kit's einvp_1 at tt with A = 1 and TE = 0, its output held through the deck's hold switch, as 0.80 pA against 1.53 pA, so the leakage ratio read 0.461 instead of 0.240. The other figures of the seven decks of that time did not move. At 1e-18 A the enable transients of that deck fail, so the tolerance goes no tighter. A deck run by hand outside signoff needs the kit's ngspice init (`set ngbehavior=hsa`) in its folder, or its delays move by up to 0.4 %. After `signoff run`, `make disagreement` writes `build/measure/disagreement.report` with d, the deck's delay ratio over that of `make measure` less 1, for each cell and corner. The sizing loop will hold itself to 1.10 / (1 + d), with d from `cells/CELL/cell.tcl`.

These figures come from `make measure` in `make update` at bbcc08f, which solves every operating point to 1e-15 A, on the four first cells of their second sizing runs and the three later cells of their first. Those of ebufn_1 and ebufn_4 come from `make measure` in `make update` in the work tree of 631ee53, which wrote ebufn_1's sizes back, on the first sizing runs of both. They are the same to the digits shown as those of the run at the default tolerance, in the work tree of the commit that wrote axtune_einvp_1's sizes back, since `make measure` holds a three-state output by a source. Currents are in pA and delays in ps.

| cell | corner | leakage | hd leakage | leak ratio | delay | hd delay | delay ratio | energy ratio |
|---|---|---|---|---|---|---|---|---|
| einvn_1 | tt | 1.84 | 2.94 | 0.625 | 260.3 | 239.2 | 1.088 | 1.492 |
| einvn_1 | ss | 4.09 | 6.48 | 0.631 | 367.3 | 334.6 | 1.098 | 1.443 |
| mux2_1 | tt | 2.79 | 6.87 | 0.406 | 411.8 | 388.8 | 1.059 | 1.076 |
| mux2_1 | ss | 6.70 | 9.44 | 0.710 | 628.9 | 650.3 | 0.967 | 1.058 |
| ebufn_2 | tt | 0.80 | 4.47 | 0.179 | 298.7 | 278.1 | 1.074 | 1.069 |
| ebufn_2 | ss | 6.77 | 11.96 | 0.566 | 449.8 | 409.2 | 1.099 | 1.067 |
| mux4_1 | tt | 6.42 | 13.81 | 0.465 | 677.8 | 685.7 | 0.989 | 0.834 |
| mux4_1 | ss | 13.14 | 19.06 | 0.689 | 1117.9 | 1226.0 | 0.912 | 0.862 |
| einvp_1 | tt | 0.37 | 1.53 | 0.240 | 282.6 | 258.5 | 1.093 | 1.677 |
| einvp_1 | ss | 3.31 | 6.81 | 0.485 | 416.4 | 381.4 | 1.092 | 1.598 |
| mux2i_1 | tt | 3.96 | 4.51 | 0.877 | 318.2 | 294.5 | 1.080 | 1.028 |
| mux2i_1 | ss | 11.19 | 12.50 | 0.895 | 471.4 | 429.8 | 1.097 | 1.031 |
| mux2_2 | tt | 3.87 | 4.53 | 0.854 | 433.0 | 398.6 | 1.086 | 0.799 |
| mux2_2 | ss | 9.41 | 11.18 | 0.842 | 664.0 | 619.1 | 1.073 | 0.805 |
| ebufn_1 | tt | 1.69 | 2.97 | 0.570 | 287.8 | 270.5 | 1.064 | 0.889 |
| ebufn_1 | ss | 5.62 | 8.36 | 0.672 | 437.8 | 398.2 | 1.100 | 0.892 |
| ebufn_4 | tt | 4.41 | 7.63 | 0.578 | 305.8 | 282.9 | 1.081 | 0.858 |
| ebufn_4 | ss | 11.54 | 22.31 | 0.517 | 448.3 | 408.5 | 1.097 | 0.894 |

Before and after sizing, each ratio against the hd neighbour. The unsized figures of the four first cells come from `make measure` in the clean-clone run of `.ci/run` at 250d643, except for ebufn_2, whose start with its enable devices at the rails was measured by `make measure` before its first sizing run. Those of einvp_1, mux2i_1 and mux2_2 come from `make measure` in the work tree of 89f9b44, which drew them at their starting sizes. Those of ebufn_1 and ebufn_4 come from `make measure` in the work tree of e523051, which drew them at their starting sizes. The first runs' figures of the four first cells are those that this README gave before the second runs, from `make measure` in the work tree of the commit that wrote ebufn_2's first-run sizes back. The second runs' figures, and the first runs' of the three later cells, come from the table above. Width is in tracks of 0.46 um, against the hd neighbour's.

| cell | leak tt | leak ss | delay tt | delay ss | width |
|---|---|---|---|---|---|
| einvn_1 unsized | 1.279 | 1.023 | 1.111 | 1.124 | 5 / 5 |
| einvn_1 first run | 0.625 | 0.631 | 1.088 | 1.098 | 5 / 5 |
| einvn_1 second run | 0.625 | 0.631 | 1.088 | 1.098 | 5 / 5 |
| mux2_1 unsized | 0.992 | 0.813 | 1.094 | 1.112 | 9 / 9 |
| mux2_1 first run | 0.409 | 0.734 | 0.989 | 0.900 | 9 / 9 |
| mux2_1 second run | 0.406 | 0.710 | 1.059 | 0.967 | 9 / 9 |
| ebufn_2, first drawing | 1.318 | 0.651 | 1.277 | 1.285 | 11 / 9 |
| ebufn_2 unsized | 1.034 | 1.329 | 0.932 | 0.915 | 9 / 9 |
| ebufn_2 first run | 0.378 | 0.603 | 1.064 | 1.082 | 9 / 9 |
| ebufn_2 second run | 0.179 | 0.566 | 1.074 | 1.099 | 9 / 9 |
| mux4_1 unsized | 0.984 | 0.916 | 0.855 | 0.825 | 21 / 21 |
| mux4_1 first run | 0.703 | 0.708 | 0.976 | 0.910 | 21 / 21 |
| mux4_1 second run | 0.465 | 0.689 | 0.989 | 0.912 | 21 / 21 |
| einvp_1 unsized | 1.000 | 0.607 | 1.015 | 0.968 | 5 / 5 |
| einvp_1 first run | 0.240 | 0.485 | 1.093 | 1.092 | 5 / 5 |
| mux2i_1 unsized | 0.989 | 0.932 | 1.073 | 1.087 | 8 / 8 |
| mux2i_1 first run | 0.877 | 0.895 | 1.080 | 1.097 | 8 / 8 |
| mux2_2 unsized | 0.974 | 0.959 | 1.018 | 1.017 | 9 / 9 |
| mux2_2 first run | 0.854 | 0.842 | 1.086 | 1.073 | 9 / 9 |
| ebufn_1 unsized | 1.000 | 1.024 | 0.971 | 0.971 | 7 / 8 |
| ebufn_1 first run | 0.570 | 0.672 | 1.064 | 1.100 | 8 / 8 |
| ebufn_4 unsized | 0.773 | 0.563 | 1.076 | 1.092 | 12 / 13 |
| ebufn_4 first run | 0.578 | 0.517 | 1.081 | 1.097 | 13 / 13 |

In `signoff run` and `make disagreement` in the work tree of b29a950, with the decks solved to 1e-15 A, the decks give the same ratios as `make measure` to four places, and every d lies within 0.0001 of zero. Every agreement row, of the axtune cell and of the kit cell, lies within 0.9996 and 1.0002. At ngspice's default tolerance the deck of einvp_1 gave a leakage ratio of 0.461 at tt (R28 in the design review). All seven cells meet both of their rows at both corners.

`make check` compares one point of each kind of figure with a second calculation. It sums the four supply currents of an `.op` run at mux2_1's worst vectors by hand, for its leakage ratio, and it interpolates both cells' Liberty tables at 100 ps and 10 fF, for its delay ratio (`tests/built/measure.test`). It also measures each cell's committed layout as the sizing loop does, in one ngspice process per corner at every side state, and holds the leakage, delay, disable time, energy and every arc's delay within 0.5 % of `make measure` (`tests/built/size.test`). `tests/built/decks.test` holds the kit's einvp_1 at tt, held through the deck's hold switch with the options of signoff's configuration, within 1 % of `make measure`, and prints the figure at ngspice's default tolerance beside it. It also runs the einvp_1 deck by hand as it stands and with the fault patch of `deck_arc_unmeasured`, which must leave the deck without ratios. The figures are printed in the log of `make check`.

### Corners that are not signed off

`make corners` characterises every logic cell into `build/lib/axtune__ff_n40C_1v95.lib` and `build/lib/axtune__tt_125C_1v80.lib` with the same characteriser, and measures it beside its hd neighbour at both corners into `build/measure/corners/CELL.csv`, to the definitions above. Neither corner is signed off. The specification names only `tt_025C_1v80` and `ss_100C_1v60`, nothing of `make corners` is committed, and the Liberty pairs of sign-off's rebuilt check name only the two signed-off files. It is not part of `make test`.

A corner's process section, supply and temperature come from its name. The characteriser and `make measure` read the name and look up the process in the kit's combined library before any job runs, so a name without a section there, such as `nokit_025C_1v80`, or one out of the pattern, such as `tt_125_1v80` or `tt_025C_1v`, stops with an error and writes nothing. `make corners` ends with `tests/corners/leakage.test`, which holds the worst-vector leakage of mux2_1 and of its hd neighbour at both corners against a hand-written `.op` deck, with the corner's process, supply and temperature written in the test, within 2 %.

These figures come from `make corners` on nproc 8 in the work tree of 218c891, which took 447.5 s of wall time and 34.89 CPU-minutes, its first six minutes beside the signoff stage of a clean-clone run of `.ci/run`. Currents are in pA and delays in ps.

| cell | corner | leakage | hd leakage | leak ratio | delay | hd delay | delay ratio |
|---|---|---|---|---|---|---|---|
| einvn_1 | ff, -40 C | 5.64 | 8.61 | 0.655 | 215.1 | 196.7 | 1.094 |
| einvn_1 | tt, 125 C | 59.01 | 90.56 | 0.652 | 244.2 | 208.5 | 1.171 |
| mux2_1 | ff, -40 C | 7.52 | 14.29 | 0.526 | 296.1 | 267.2 | 1.108 |
| mux2_1 | tt, 125 C | 82.78 | 96.68 | 0.856 | 393.9 | 371.4 | 1.061 |
| ebufn_2 | ff, -40 C | 3.05 | 13.46 | 0.227 | 217.5 | 216.5 | 1.005 |
| ebufn_2 | tt, 125 C | 69.16 | 173.47 | 0.399 | 297.9 | 258.0 | 1.154 |
| mux4_1 | ff, -40 C | 13.92 | 28.87 | 0.482 | 487.3 | 435.2 | 1.120 |
| mux4_1 | tt, 125 C | 165.72 | 204.58 | 0.810 | 657.1 | 642.5 | 1.023 |
| einvp_1 | ff, -40 C | 1.48 | 4.85 | 0.306 | 196.8 | 199.9 | 0.985 |
| einvp_1 | tt, 125 C | 36.08 | 60.98 | 0.592 | 263.7 | 235.9 | 1.118 |
| mux2i_1 | ff, -40 C | 12.37 | 14.53 | 0.851 | 246.7 | 230.0 | 1.073 |
| mux2i_1 | tt, 125 C | 100.21 | 137.83 | 0.727 | 293.1 | 269.1 | 1.089 |
| mux2_2 | ff, -40 C | 8.82 | 13.47 | 0.655 | 301.1 | 274.5 | 1.097 |
| mux2_2 | tt, 125 C | 104.71 | 161.09 | 0.650 | 422.4 | 383.4 | 1.102 |
| ebufn_1 | ff, -40 C | 4.90 | 8.62 | 0.569 | 203.7 | 209.4 | 0.973 |
| ebufn_1 | tt, 125 C | 51.50 | 135.12 | 0.381 | 270.3 | 248.2 | 1.089 |
| ebufn_4 | ff, -40 C | 13.77 | 24.23 | 0.568 | 239.6 | 221.7 | 1.081 |
| ebufn_4 | tt, 125 C | 157.84 | 252.98 | 0.624 | 300.1 | 265.2 | 1.132 |

Every cell leaks less than its hd neighbour at both extra corners. At 125 C the leakage of every cell is 25 to 98 times its figure at tt_025C_1v80, and the ratios of mux2_1 and mux4_1 rise to 0.86 and 0.81, while ebufn_1's falls to 0.38. Seven delay ratios lie over 1.10: mux2_1 and mux4_1 at ff, -40 C, and einvn_1, ebufn_2, einvp_1, mux2_2 and ebufn_4 at tt, 125 C. The delay bound is a row of the specification at its two corners only, and the sizing loop held each cell to it there.

## Datasheets

`make` writes one datasheet per logic cell, `datasheets/CELL.md`, with a plot of its sizing run, `datasheets/CELL.svg`. `axtune/datasheet.tcl` takes every figure from `build/measure/CELL.csv`, the arc file `build/measure/CELL_arcs.csv`, both Liberty files and `cells/CELL/sizing.csv`. No figure on a page is typed by hand. gnuplot draws the plot, and both files are compared with the rebuilt ones by sign-off.

| cell | datasheet |
|---|---|
| axtune_einvn_1 | [datasheets/axtune_einvn_1.md](datasheets/axtune_einvn_1.md) |
| axtune_mux2_1 | [datasheets/axtune_mux2_1.md](datasheets/axtune_mux2_1.md) |
| axtune_ebufn_2 | [datasheets/axtune_ebufn_2.md](datasheets/axtune_ebufn_2.md) |
| axtune_mux4_1 | [datasheets/axtune_mux4_1.md](datasheets/axtune_mux4_1.md) |
| axtune_einvp_1 | [datasheets/axtune_einvp_1.md](datasheets/axtune_einvp_1.md) |
| axtune_mux2i_1 | [datasheets/axtune_mux2i_1.md](datasheets/axtune_mux2i_1.md) |
| axtune_mux2_2 | [datasheets/axtune_mux2_2.md](datasheets/axtune_mux2_2.md) |
| axtune_ebufn_1 | [datasheets/axtune_ebufn_1.md](datasheets/axtune_ebufn_1.md) |
| axtune_ebufn_4 | [datasheets/axtune_ebufn_4.md](datasheets/axtune_ebufn_4.md) |

A page gives the function and the pins with their capacitance, the width and area, the worst-vector sleep leakage with its vector, the delay of every arc and the energy at both corners, each against the hd neighbour. It then gives the chosen sizes and the sizing run that chose them. The arc file holds the slowest side state of every table of every arc, for the cell and its neighbour, from the same jobs as `build/measure/CELL.csv`.

## Sizing

`make size CELL=axtune_einvn_1` re-sizes one logic cell on its extracted layout for the lowest sleep leakage under the delay and area bounds. It is never part of `make test`, and it reads the hd figures of `make measure`.

- The device map `build/size/devices.csv` holds the off current of one finger of each device type over W from 0.42 to 2.00 um and the L ladder (0.15, 0.16, 0.17, 0.18, 0.20, 0.25, 0.36 and 0.60 um) at both corners. Each finger has the drain and source of a contacted diffusion at the generator's rule distances (0.055 um gate to licon, 0.17 um licon, 0.06 um diffusion past it), so its ss current holds the drain junction's current. Every device is its own instance, so one operating point per type and corner gives the whole map. `make check` builds it and compares one pfet and one nfet entry at ss with a hand-written deck that reads the kit's whole combined library, within 2 %.
- The variables are the W, L and finger count of each sizing group of `cells/CELL/cell.tcl`. The search starts from the schematic's own sizes.
- Each round tries W up and down, L up and down, L up with W up, the next leakage bin edge below and above each group's finger W, one finger more and one finger less at the same total W, and a row move that gives every group of a diffusion row one finger W. A finger is at least 0.42 um, a pfet finger at most 1.62 um (inside the n-well) and an nfet finger at most 1.46 um. Where the total W does not split into fingers on the 0.005 um grid, a finger move takes the nearest W that does. The first round also tries two fingers of 0.42 um, L = 0.17 um and L = 0.25 um in each group. W steps start at 0.16 um and halve down to 0.01 um, and L strides start at two ladder values.
- Phase 1 lowers the excess over the bounds until the point is feasible. A point that the generator refuses over the area bound ranks by how far over it is, and any other refused point ranks behind it. Phase 2 lowers the objective among feasible points: the larger of the two corners' leakage ratios rounded to three decimals, then the smaller ratio. The best move of a round wins, and a tie goes to the earlier move, so the result does not depend on `AXTUNE_JOBS`. The search stops when a round at the smallest steps brings nothing (converged) or after 30 rounds (capped), and the record's first line says which.
- Each evaluation runs in `build/size/CELL/N` as its own process (`axtune/evaluate.tcl`). It writes the schematic, netlists it with xschem, plans, draws in Magic and extracts with `signoff extract` through the configuration's `mag` and `spice` variables. A point that the generator refuses, that is over the area bound, or that puts a finger in the pfet bin defect (over 1 nA off) is infeasible and costs no simulation.
- A point is measured in one ngspice process per corner, which loads the models once and runs every leakage vector and every arc in turn with `alter`. The ss process runs beside the tt one, so `AXTUNE_JOBS` evaluations run up to twice as many ngspice processes. A three-state bench holds the hold switch of the enable arcs and the pull resistor of the disable arcs, and each job switches them in and out. Its leakage holds the output through the pull resistor at 1 ohm (see the design review's second sizing runs). Each arc is timed at the slowest side state of the last accepted point. Its delay ratio at a corner is the larger of the worst arc's and the disable arc's, each over the hd cell's, and it must be at most 1.10 / (1 + d) with d from `cell.tcl`.
- The best point of a round is timed again at every side state, on the layout of its first evaluation, before it is accepted. In phase 2 a point that fails a bound there stays in the record with that reason, and the next-best point is tried. In phase 1 the point is accepted when its excess at every side state is below the current point's. The record names such a row with the move and "at every side state", and the chosen row is always one of them, so that `make measure` repeats it.
- Each round prints one line with the best point's ratios, the evaluations so far and their CPU time.
- One part differs from the architecture's loop. A deck that fails on the chosen point stops the write-back instead of sending the search on.
- `tclsh axtune/axtune.tcl size-finish CELL SUMMARY` then runs the cell's deck through `signoff sim` on the chosen point at both corners. If both rows pass, it writes the chosen schematic back with the present time as its modification time, so that `make` rebuilds the cell even where the build is newer than the evaluation. In every case it writes `cells/CELL/sizing.csv` with every evaluated point and the deck's figures. A cell with no feasible point keeps its schematic, and its record says so.

`make measure` holds every written-back point against its record (see Measurement).

Several runs of `make size` may share the machine, each with its own `AXTUNE_JOBS`. Each run first brings `make measure` up to date, and two runs that both rebuild it collide in `signoff extract`, which refuses the second. We therefore run `make build-measure` alone after any change to a cell, and then start the sizing runs.

### Sizing runs

Each run is recorded in `cells/CELL/sizing.csv`, whose first line names the run and the commit of its code. The times are those of the stage line of `make size` on nproc 8.

The first runs started from the unsized schematics. They timed every side state of every point in one ngspice process per job, ranked by the larger leakage ratio alone and stopped at 15 rounds. The runs of mux2_1 and mux4_1 shared the cores with each other and with a first run of ebufn_2, which found no point within 9 tracks with the enable devices next to Z. The run of ebufn_2 below had the machine to itself but for a run of the unit tests.

| cell | evaluations | refused | end | wall | CPU-minutes | AXTUNE_JOBS |
|---|---|---|---|---|---|---|
| einvn_1 | 212 | 18 | converged after 13 rounds | 1356 s | 152.4 | 8 |
| mux2_1 | 541 | 330 | capped after 15 rounds | 662.6 s | 30.34 | 3 |
| ebufn_2 | 564 | 276 | capped after 15 rounds | 589.6 s | 67.57 | 8 |
| mux4_1 | 667 | 208 | capped after 15 rounds | 5459.9 s | 593.19 | 8 |

The einvn_1 run read the whole model library in each of its eight ngspice runs per evaluation, at about 40 CPU-seconds an evaluation. The later first runs read the corner's models without the legacy ones (see Liberty and Verilog), at about 4 CPU-seconds an evaluation of mux2_1.

The second runs started from the first runs' sizes, with the second key, the cap of 30 rounds, the side states of the last accepted point, one ngspice process per corner and the device map with diffusions. Each shared the 8 cores with other sizing runs, some of them runs that were set aside (see the design review's second sizing runs), so their times are those of a shared machine. An evaluation timed again at every side state counts as one evaluation of its own.

| cell | evaluations | timed again | refused | end | wall | CPU-minutes | AXTUNE_JOBS |
|---|---|---|---|---|---|---|---|
| einvn_1 | 74 | 0 | 12 | converged after 5 rounds | 197.4 s | 6.24 | 2 |
| mux2_1 | 316 | 8 | 230 | converged after 9 rounds | 671.9 s | 19.83 | 2 |
| ebufn_2 | 220 | 4 | 87 | converged after 6 rounds | 580.4 s | 20.81 | 2 |
| mux4_1 | 480 | 9 | 37 | converged after 12 rounds | 1718.0 s | 153.19 | 6 |

No point that a round timed at the last accepted point's side states failed a bound when it was timed again at every side state.

The first runs of einvp_1, mux2i_1 and mux2_2 started from their unsized schematics with the loop of the second runs, at the code of 89f9b44. The three shared the 8 cores with each other and with a build of the slices in another work tree.

| cell | evaluations | timed again | refused | end | wall | CPU-minutes | AXTUNE_JOBS |
|---|---|---|---|---|---|---|---|
| einvp_1 | 242 | 11 | 27 | converged after 12 rounds | 1036.1 s | 19.63 | 1 |
| mux2i_1 | 312 | 9 | 227 | converged after 12 rounds | 549.2 s | 16.96 | 2 |
| mux2_2 | 238 | 5 | 146 | converged after 8 rounds | 584.8 s | 18.87 | 2 |

Here too no point failed a bound when it was timed again at every side state.

The first runs of ebufn_1 and ebufn_4 started from their unsized schematics with the same loop, at the code of e523051. The two shared the 8 cores with each other and with a build of the slices in another work tree.

| cell | evaluations | timed again | refused | end | wall | CPU-minutes | AXTUNE_JOBS |
|---|---|---|---|---|---|---|---|
| ebufn_1 | 626 | 16 | 46 | converged after 16 rounds | 1471.6 s | 73.22 | 3 |
| ebufn_4 | 210 | 4 | 64 | converged after 6 rounds | 985.8 s | 43.64 | 3 |

No point of either run failed a bound when it was timed again at every side state.

One evaluation of each cell's first-run point on an otherwise idle machine took these CPU-seconds, from the stage line of `tclsh axtune/axtune.tcl size-eval` in work trees of ae70529 (before) and of 962b049 and 83bb510 (after). About 3.4 s of each is xschem, the plan, Magic and `signoff extract`. Timed again at every side state, on the layout of the first evaluation, mux4_1 takes 58 to 66 CPU-seconds and the others 1 to 3.

| cell | before | after, at the last accepted point's side states |
|---|---|---|
| einvn_1 | 5.8 | 5.1 to 5.9 |
| mux2_1 | 7.8 | 6.5 to 7.1 |
| ebufn_2 | 6.5 | 6.3 to 6.5 |
| mux4_1 | 64.9 | 14.4 to 15.0 |

The ranges are two timings of the same evaluation at 962b049 and 83bb510, whose only change frees each transient's plot, and they show the spread of the machine.

Chosen sizes, W / L in um, one finger each unless the table says otherwise. For the four first cells the first runs' sizes are those before and the second runs' after. For einvp_1, mux2i_1, mux2_2, ebufn_1 and ebufn_4 the starting sizes are before and their first runs' after.

| cell | group | before | after |
|---|---|---|---|
| einvn_1 | output_pull_up (MP_A, MP_TE) | 0.98 / 0.15 | 0.98 / 0.15 |
| einvn_1 | output_pull_down (MN_A, MN_TE) | 0.49 / 0.15 | 0.49 / 0.15 |
| einvn_1 | enable_pull_up (MP_INV) | 0.80 / 0.36 | 0.80 / 0.36 |
| einvn_1 | enable_pull_down (MN_INV) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux2_1 | data_pull_up (MP_A0, MP_A1) | 0.75 / 0.17 | 0.75 / 0.16 |
| mux2_1 | data_pull_down (MN_A0, MN_A1) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux2_1 | select_pull_up (MP_S, MP_SB) | 0.75 / 0.15 | 0.75 / 0.15 |
| mux2_1 | select_pull_down (MN_S, MN_SB) | 0.42 / 0.15 | 0.42 / 0.16 |
| mux2_1 | inverter_pull_up (MP_INV) | 0.75 / 0.20 | 0.75 / 0.25 |
| mux2_1 | inverter_pull_down (MN_INV) | 0.42 / 0.15 | 0.43 / 0.16 |
| mux2_1 | output_pull_up (MP_OUT) | 0.75 / 0.20 | 0.75 / 0.20 |
| mux2_1 | output_pull_down (MN_OUT) | 0.48 / 0.17 | 0.42 / 0.18 |
| ebufn_2 | output_data_pull_up (MP_A), 2 fingers | 2.00 / 0.18 | 2.00 / 0.18 |
| ebufn_2 | output_enable_pull_up (MP_TE), 2 fingers | 2.00 / 0.16 | 2.00 / 0.16 |
| ebufn_2 | output_data_pull_down (MN_A), 2 fingers | 1.04 / 0.16 | 0.96 / 0.16 |
| ebufn_2 | output_enable_pull_down (MN_TE), 2 fingers | 0.84 / 0.15 | 0.84 / 0.15 |
| ebufn_2 | data_inverter_pull_up (MP_INV_A) | 1.00 / 0.15 | 1.00 / 0.25 |
| ebufn_2 | data_inverter_pull_down (MN_INV_A) | 0.48 / 0.16 | 0.47 / 0.17 |
| ebufn_2 | enable_inverter_pull_up (MP_INV_TE) | 1.00 / 0.36 | 1.00 / 0.36 |
| ebufn_2 | enable_inverter_pull_down (MN_INV_TE) | 0.65 / 0.15 | 0.65 / 0.15 |
| mux4_1 | data_pull_up (MP_A0 to MP_A3) | 0.48 / 0.25 | 0.51 / 0.25 |
| mux4_1 | data_pull_down (MN_A0 to MN_A3) | 0.42 / 0.15 | 0.42 / 0.17 |
| mux4_1 | select_pull_up (MP_S0_A0 and three more) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux4_1 | select_pull_down (MN_S0B_A0 and three more) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux4_1 | output_data_pull_up (MP_M0, MP_M1) | 0.84 / 0.15 | 0.84 / 0.15 |
| mux4_1 | output_data_pull_down (MN_M0, MN_M1) | 0.46 / 0.16 | 0.46 / 0.16 |
| mux4_1 | output_select_pull_up (MP_S1_M0, MP_S1B_M1) | 0.84 / 0.15 | 0.84 / 0.15 |
| mux4_1 | output_select_pull_down (MN_S1B_M0, MN_S1_M1) | 0.46 / 0.15 | 0.46 / 0.15 |
| mux4_1 | inverter_pull_up (MP_S0B, MP_S1B) | 0.49 / 0.18 | 0.85 / 0.25 |
| mux4_1 | inverter_pull_down (MN_S0B, MN_S1B) | 0.42 / 0.15 | 0.42 / 0.17 |
| einvp_1 | output_pull_up (MP_A, MP_TE) | 0.98 / 0.15 | 1.05 / 0.18 |
| einvp_1 | output_pull_down (MN_A, MN_TE) | 0.49 / 0.15 | 0.48 / 0.15 |
| einvp_1 | enable_pull_up (MP_INV) | 0.42 / 0.15 | 0.43 / 0.18 |
| einvp_1 | enable_pull_down (MN_INV) | 0.42 / 0.15 | 0.42 / 0.17 |
| mux2i_1 | data_pull_up (MP_A0, MP_A1) | 1.00 / 0.15 | 1.00 / 0.15 |
| mux2i_1 | data_pull_down (MN_A0, MN_A1) | 0.60 / 0.15 | 0.60 / 0.15 |
| mux2i_1 | select_pull_up (MP_S, MP_SB) | 1.00 / 0.15 | 1.00 / 0.15 |
| mux2i_1 | select_pull_down (MN_S, MN_SB) | 0.60 / 0.15 | 0.60 / 0.15 |
| mux2i_1 | inverter_pull_up (MP_INV) | 0.75 / 0.15 | 0.74 / 0.18 |
| mux2i_1 | inverter_pull_down (MN_INV) | 0.42 / 0.15 | 0.42 / 0.16 |
| mux2_2 | data_pull_up (MP_A0, MP_A1) | 0.60 / 0.15 | 0.60 / 0.17 |
| mux2_2 | data_pull_down (MN_A0, MN_A1) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux2_2 | select_pull_up (MP_S, MP_SB) | 0.60 / 0.15 | 0.60 / 0.15 |
| mux2_2 | select_pull_down (MN_S, MN_SB) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux2_2 | inverter_pull_up (MP_INV) | 0.60 / 0.15 | 0.60 / 0.20 |
| mux2_2 | inverter_pull_down (MN_INV) | 0.42 / 0.15 | 0.42 / 0.15 |
| mux2_2 | output_pull_up (MP_OUT) | 1.50 / 0.15 | 1.50 / 0.15 |
| mux2_2 | output_pull_down (MN_OUT) | 0.70 / 0.15 | 0.71 / 0.17 |
| ebufn_1 | output_data_pull_up (MP_A) | 1.00 / 0.15 | 1.00 / 0.16 |
| ebufn_1 | output_enable_pull_up (MP_TE) | 1.00 / 0.15 | 1.00 / 0.20 |
| ebufn_1 | output_data_pull_down (MN_A) | 0.65 / 0.15 | 0.49 / 0.15 |
| ebufn_1 | output_enable_pull_down (MN_TE) | 0.65 / 0.15 | 0.49 / 0.16 |
| ebufn_1 | data_inverter_pull_up (MP_INV_A) | 0.64 / 0.15 | 0.68 / 0.20 |
| ebufn_1 | data_inverter_pull_down (MN_INV_A) | 0.42 / 0.15 | 0.42 / 0.16 |
| ebufn_1 | enable_inverter_pull_up (MP_INV_TE) | 0.64 / 0.15 | 0.66 / 0.36 |
| ebufn_1 | enable_inverter_pull_down (MN_INV_TE) | 0.42 / 0.15 | 0.42 / 0.15 |
| ebufn_4 | output_data_pull_up (MP_A0 to MP_A2) | 1.20 / 0.15 | 1.20 / 0.15 |
| ebufn_4 | output_enable_pull_up (MP_TE0 to MP_TE2) | 1.20 / 0.15 | 1.20 / 0.15 |
| ebufn_4 | output_data_pull_down (MN_A0 to MN_A2) | 0.45 / 0.15 | 0.45 / 0.15 |
| ebufn_4 | output_enable_pull_down (MN_TE0 to MN_TE2) | 0.45 / 0.15 | 0.45 / 0.15 |
| ebufn_4 | data_inverter_pull_up (MP_INV_A) | 1.00 / 0.15 | 1.12 / 0.17 |
| ebufn_4 | data_inverter_pull_down (MN_INV_A) | 0.45 / 0.15 | 0.45 / 0.15 |
| ebufn_4 | enable_inverter_pull_up (MP_INV_TE) | 1.00 / 0.15 | 1.00 / 0.25 |
| ebufn_4 | enable_inverter_pull_down (MN_INV_TE) | 0.45 / 0.15 | 0.45 / 0.15 |

In einvn_1 the longer enable pfet takes the most leakage out, since its drain sits at 0 V in sleep. Its second run found no better point, since its ss delay ratio of 1.098 is at the bound and every move that lowers the leakage slows it.

In mux2_1 the first run's row move gave every pfet 0.75 um, which made the cell faster than its hd neighbour, and the later rounds spent that margin on longer channels. In the second run 228 of its 316 points were over the area bound of 9 tracks, among them every W and L move of the data pfets. A longer data pfet, which would cut the tt figure most, does not fit. Its ss figure went from 0.734 to 0.710 through the select, inverter and output nfets.

In mux4_1 the longer data pfets and slightly narrower output nfets of the first run took the leakage ratio from 0.98 to 0.70 at tt. In the second run longer and wider select inverter pfets, slightly wider data pfets and longer data and inverter nfets took it to 0.46, while the ss figure moved only from 0.708 to 0.689. Several of its accepted moves kept the rounded ss ratio at 0.689 and lowered the tt ratio, which the second key ranks.

ebufn_2 starts from the kit's output stage with its enable devices at the rails, at 9 tracks and 0.93 times the hd delay, and spends that margin. Its first round moved the enable nfets to two fingers of 0.42 um, which took the ss leakage ratio from 1.33 to 1.01, as an nfet finger of 0.42 um leaks far less at ss than one of 0.65 um (the architecture's table of off currents). Longer channels in the enable inverter's pfet (0.36 um) and the data pfets (0.18 um) then did most of the work at tt, from 1.03 to 0.38. The second run's first round gave the data inverter's pfet L = 0.25 um, which halved the tt figure again, to 0.18.

The delay figure of the specification is the cell's slowest arc over the hd cell's slowest arc, so a single arc may be slower than the bound. In ebufn_2 the enable arc TE_B fall to Z fall is 1.45 (tt) and 1.55 (ss) times the hd cell's, since the enable inverter's pfet is 0.36 um long. The datasheet gives every arc.

In einvp_1 longer output pfets (0.18 um) and a longer enable inverter took the tt figure from 1.00 to 0.24, and the ss figure went from 0.61 to 0.49. Both delay ratios end near the bound, at 1.093 and 1.092. In mux2_2 the longer data pfets, inverter pfet and output nfet took both figures to about 0.85. Its 9 tracks hold an output of one finger each, which leaves the loop little room. mux2i_1 is held by its 8 tracks (above).

In ebufn_1 narrower output nfets (0.49 um) and longer channels in both inverters' pfets and the enable pfet took the tt figure from 1.00 to 0.57 and the ss figure from 1.02 to 0.67. The narrower enable nfet of its second round took the cell from 7 tracks to 8, the width of the kit cell and its bound. Its ss delay ratio ends at 1.0996, at the bound.

In ebufn_4 the run moved only the inverters. A longer enable inverter pfet (0.25 um) took the tt figure from 0.77 to 0.58, and a longer and wider data inverter pfet took the ss figure from 0.56 to 0.52. Of the 100 moves that it tried on the four stack groups, 56 were over the delay bound, 32 did not route, and the 12 within the bounds were never the best move of their round. All 12 finger moves of those groups were among the 32, since a finger move puts two fingers on each split stack (R33 of the architecture's review). The stacks keep their starting 1.20 um over 0.45 um.

All four second runs and the first runs of the five later cells converged. The median of the four first cells' larger leakage ratios is 0.66, against 0.67 after their first runs and the architecture's aim of 0.2 or less. Over all nine cells the median of the larger ratios is 0.672 (ebufn_1), and every cell is below its hd neighbour's leakage within the delay bound at both corners. The ss figure is the larger ratio of every cell but mux2_2 and ebufn_4, and at ss most of the leakage is drain junction current (the architecture's Sizing loop section), which sizing moves little.

## Bus slice

We build two 16-bit bus slices and route them side by side in one die, the block `bus_block`. Each slice keeps its own ports, rows, taps, straps and trunks.

`bus4_16` is a 16-bit 4:1 bus slice of the four first cells. Each bit is a row of axtune_mux4_1 into axtune_ebufn_2 for Z and axtune_mux2_1 into axtune_einvn_1 for W, between two taps. Odd bits are flipped (FS), so neighbouring bits share a rail.

| port | width | direction | function |
|---|---|---|---|
| A0, A1, A2, A3 | 16 each | input | source buses, entering at the left end on met3 |
| S0, S1 | 1 each | input | selects, each on one met2 trunk across the slice |
| OE_N | 1 | input | drive enable, active low, on one met2 trunk; high puts Z and W in high impedance |
| Z | 16 | three-state output | Z[i] = A{S1,S0}[i], leaving at the right end on met3 track 4 |
| W | 16 | three-state output | W[i] = !(S0 ? A1[i] : A0[i]), leaving at the right end on met3 track 1 |
| VPWR, VGND | | supply | one met2 strap each, over the left and the right tap column |

`bus2_16` is a 16-bit 2:1 bus slice of the other five cells. Each bit is a row of axtune_mux2_2 into axtune_ebufn_4 for X, axtune_mux2i_1 into axtune_einvp_1 for Y, and axtune_ebufn_1 for V, between two taps. The inverting mux takes its inputs swapped (A0 from B1, A1 from B0), so the inverter after it gives Y = S ? B0 : B1. X and V share the active-low enable EN_N, and Y has the active-high enable EN.

| port | width | direction | function |
|---|---|---|---|
| B0, B1 | 16 each | input | source buses, entering at the left end on met3 tracks 2 and 3 |
| C | 16 | input | source bus, entering at the left end on met3 track 0 |
| S | 1 | input | select, on one met2 trunk across the slice |
| EN_N | 1 | input | drive enable of X and V, active low, on one met2 trunk, where high puts X and V in high impedance |
| EN | 1 | input | drive enable of Y, active high, on one met2 trunk, where low puts Y in high impedance |
| X | 16 | three-state output | X[i] = S ? B1[i] : B0[i], leaving at the right end on met3 track 4 |
| Y | 16 | three-state output | Y[i] = S ? B0[i] : B1[i], leaving at the right end on met3 track 1 |
| V | 16 | three-state output | V[i] = C[i], leaving at the right end on met3 track 3 |
| VPWR, VGND | | supply | one met2 strap each, over the left and the right tap column |

Each slice is described in `slices/NAME/slice.tcl`. The description gives the ports, the met3 track of each bus port counted from the bit's VGND rail, and the instances of one bit with their nets. The block is described in `slices/block.tcl`, which gives its name and its slices, left to right. `tclsh axtune/axtune.tcl block slices/block.tcl LEF_FOLDER OUT_FOLDER` reads them with the cells' LEF and writes each slice's structural Verilog (committed as `slices/NAME/NAME.v` and compared with the rebuilt one by sign-off), the DEF of the block in the placed order and in the listed order, and the placement report. The LEF is read on every build, so nothing depends on the present widths of the cells. `tclsh axtune/axtune.tcl slice` does the same for one slice alone.

The cells of a bit are ordered by the one-dimensional placement of "A Polycell Layout Method with Automatic Cell Generation" (section 3, part 2), in `axtune/place.tcl`. The bus ports at the two ends are zero-width pseudo cells. The row grows from both ends at once, a cell on the left and then one on the right, each the cell with the fewest open nets and on a tie the fewest finished nets. We count a cell's open nets at the cut beside it, on the side that it grows, so each count is the met3 track count of one gap of the final row. The paper's set of all nets that are started and not finished would put mux2_1 next to the right end, and that row needs 6 tracks in one gap instead of 4. A gap that needs more than the six met3 tracks of a bit is refused, and the error names it. Taps stand at both ends of a bit, and before any cell with a point farther than 15 um from every tap. `axtune/def.tcl` reads the cells' LEF and writes the slices' Verilog and the block's DEF, and reads the routed DEF for the report.

The block abuts its slices from x = 0 in the order of its description. In the block's DEF, a slice's rows, instances and inner nets take the slice's name and an underscore before their own (`bus4_16_bit3_mux4`, `bus2_16_picked[3]`), and ports keep their names. The DEF writer refuses two slices that give one name. The block reader refuses slices of different bit counts, a port in two slices, and a left-end pin on the met3 track of the right-end pin of the slice before it, since the two pins would touch where the slices abut. For that reason B0, B1 and C of bus2_16 take tracks 2, 3 and 0, clear of Z on track 4 and W on track 1 of bus4_16. Of the free tracks, each takes the one nearest its pins, and so does V at the right end. The rails of abutted slices meet at their common edge, so VPWR and VGND are each one net in the die.

`flow/slice.tcl` runs in OpenROAD with one thread. It reads the kit's technology LEF `sky130_fd_sc_hd__nom.tlef`, `lef/axtune_bit.lef` and the cells' LEF, checks the placement, and draws the parts that each slice's plan fixes. It finds the slices by their rows, since the rows of one slice share its x extent, and finds the bit of an instance by the row at its origin.

- In each slice, the VPWR strap over its left tap column and the VGND strap over its right one, each 0.26 um of met2 with a via1 on every rail of its net. A tap column holds one such strap, and each rail runs the whole row, so one strap joins all the rails of its net in its slice. Each strap is a pin of the block's one terminal of its supply.
- The trunk of each one-wire input, on the met2 track over its pin in the leftmost cell of its slice that has one. A via stack drops from the trunk onto that pin in every bit, and a met3 branch on the nearest free track of the bit reaches the other pin through a met2 stub. The met1 of a via1 is wider than a cell's mcon pad, and where it comes closer than 0.14 um to another met1 box of the same pin, `flow/landing.tcl` fills the gap with met1, since Magic and KLayout flag the notch that OpenROAD's own check passes.

The detailed router (TritonRoute) then routes the other nets on met2 and met3 and leaves met1 to the cells. A violation left after 30 iterations fails the route. Each cell's LEF lists the cell's mcons under OBS, so that the router keeps its own mcons clear of them. Without them, after the sizing of mux2_1, the router landed an mcon on A0 of mux2_1 a few nm off the cell's own, and KLayout's DRC of the slice found a cut longer than 0.17 um in every bit. `flow/slice_gds.py` writes the GDS with KLayout from the routed DEF, with each cell's GDS as Magic writes it from `build/mag/`, and labels every pin.

Icarus Verilog simulates each slice's netlist with the cells' Verilog models before routing (`slices/NAME/NAME_test.v`), with data from a fixed seed and 128 vectors each. The bench of bus4_16 applies every value of S0, S1 and OE_N and compares every bit of Z and W with the function, including high impedance while OE_N is 1. The bench of bus2_16 applies every value of S, EN and EN_N and compares every bit of X, Y and V, including high impedance of X and V while EN_N is 1 and of Y while EN is 0. The cases in `tests/cases/slice/` each move one connection, or exchange two, and must fail their bench. `tests/slice.test` runs both benches on the committed models, and the build on the built ones.

The slice report `build/slice/bus_block.report` gives the size of the block and of each slice. For each route it gives each slice's order, the met3 tracks that each gap needs and those that the route used in it, and the trunks and their branches, and then the wire length, via count and time of the route of the whole die. The report takes the router's wire length and vias from the routed DEF and fails unless they equal the totals in the router's log.

The block is 41.86 um wide and 65.28 um high, bus4_16 taking 21.16 um from x = 0 and bus2_16 20.70 um beside it. These figures come from `make slice` and `signoff run` on nproc 8 in the work tree of the commit that joined the notch fills across the strips, on the sized axtune_ebufn_1 and axtune_ebufn_4. The routes of the whole die took 174.3 s (placed) and 24.2 s (listed) of CPU, and both ended with no violation. The slice stage with both routes, the block's GDS and both Icarus runs took 3.35 CPU-minutes, with the cells' GDS already written. Before the two cells were sized, in the work tree of 410f89e, the placed route took 27.0 s of CPU.

The placement puts axtune_ebufn_1 first, at the left end, where it finishes C, so V crosses the row on met3. The listed order of bus2_16 needs all six met3 tracks of a bit between axtune_ebufn_4 and axtune_mux2i_1, and its route also ends with no violation.

| slice | placement | order | tracks |
|---|---|---|---|
| bus4_16 | the paper's | mux4_1, mux2_1, ebufn_2, einvn_1 | 4 |
| bus4_16 | as listed | mux4_1, ebufn_2, mux2_1, einvn_1 | 5 |
| bus2_16 | the paper's | ebufn_1, ebufn_4, mux2_2, mux2i_1, einvp_1 | 5 |
| bus2_16 | as listed | mux2_2, ebufn_4, mux2i_1, einvp_1, ebufn_1 | 6 |

| route of the die | signal wire (um) | of which trunks and branches (um) | vias |
|---|---|---|---|
| the paper's orders | 3048.6 | 670.6 | 1504 |
| as listed | 3133.2 | 1031.3 | 1387 |

Before the block we routed bus4_16 alone. These figures come from `make update` on nproc 8 in the work tree of the commit that wrote axtune_ebufn_2's sizes back. The routes took 10.1 and 11.5 s of CPU, and the slice stage with both routes, the GDS and the Icarus run 0.68 CPU-minutes.

| placement | order | tracks | signal wire (um) | vias |
|---|---|---|---|---|
| the paper's | mux4_1, mux2_1, ebufn_2, einvn_1 | 4 | 1302.2 | 743 |
| as listed | mux4_1, ebufn_2, mux2_1, einvn_1 | 5 | 1498.2 | 676 |

bus4_16 is 21.16 um wide and 65.28 um high. It was 22.08 um wide while axtune_ebufn_2 took 11 tracks. Signal wire counts the router's wires and the trunks and branches. `signoff run` judges the routed block in its `routed` check, which passes with all nine logic cells and the tap used, no DRC violation in Magic or KLayout, and every pin of the die on the database's net (signoff run in the work tree of the commit that joined the notch fills across the strips). The first run on the sized cells failed it with 160 Magic and 32 KLayout marks of met1 spacing, at the notch beside axtune_ebufn_4's TE_B pad that the design review describes.

## Commands

| command | does |
|---|---|
| `make` | builds every cell (xschem netlist, layout plan, Magic layout and LEF), extracts the logic cells with `signoff extract`, characterises them at both corners, writes the Verilog, places and simulates the bus slices, routes and writes their block, measures the logic cells and writes their datasheets, all in `build/` |
| `make measure` | each logic cell against its hd neighbour at both corners, into `build/measure/CELL.csv` and `build/measure/CELL_arcs.csv`, and each written-back sizing point against its record |
| `make corners` | each logic cell characterised and measured beside its hd neighbour at `ff_n40C_1v95` and `tt_125C_1v80`, into `build/lib/` and `build/measure/corners/`, never signed off |
| `make datasheets` | the datasheet and sizing plot of each logic cell, into `build/datasheets/` |
| `make disagreement` | after `signoff run`, the disagreement d between the delay ratios of `make measure` and of the decks |
| `make size CELL=...` | the sizing loop on one cell, in `build/size/CELL/` |
| `make slice` | the bus slices and their block alone: placement, the Icarus run of each slice, both routes of the block, its GDS and the slice report, in `build/slice/` |
| `make test` | `make unit`, then `make`, then `make check`, then `make pin-access`, then `signoff run signoff/axtune.toml`, then `make disagreement` |
| `make check` | our own checks of the built Liberty, its mapping by Yosys and ABC, the block's slice report on the built routes, the device map, the sizing loop's measurement and the decks' tolerance and arc count, in `tests/built/` |
| `make unit` | the tcltest suite, ending with a line `N passed, N failed` |
| `make pin-access` | OpenROAD's detailed-router pin access on every row cell between two taps, in R0 and MX, printing the access points of every signal pin |
| `make update` | copies the built layouts, LEF, Liberty, Verilog and datasheets over the committed ones in `mag/`, `lef/`, `lib/`, `verilog/` and `datasheets/`, and each slice's netlist into `slices/NAME/` |

Each stage prints `nproc`, its wall time and its CPU time.

The pin-access run is our own check of the LEF views, not one of signoff's. It places each row cell between two `axtune_tap_1` in a row of site `axtune_bit`, reads the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`) and the sky130hd platform's tracks, and runs the detailed router's pin access with one thread. It fails unless every signal pin has at least one access point in both orientations. Its report is `build/pin_access/report.txt`.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the project's machines and is not part of this repository. `make test` runs `signoff run signoff/axtune.toml` on what was just built. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each with its reason, and that list also names every cell, view, slice, specification row and fault of the first release that is not built yet.

`signoff/axtune.limits.toml` is the specification. It is a locked copy and is never edited here.

## Tools

The flow uses the tools of the machine as installed. `.ci/run` installs the Debian packages it needs and checks that the rest are there.

| tool | specification | used |
|---|---|---|
| Tcl | 8.6 | tclsh 8.6 |
| xschem | 3.4 | 3.4.7 |
| Magic | 8.3 | 8.3.629 |
| ngspice | 45 | 45 |
| OpenROAD | as in `$FLOW_HOME` | 26Q2, with the sky130hd platform's tracks |
| KLayout | with its Python module in `$PYTHON_EXE` | 0.30.8 |
| Icarus Verilog | | 13.0 |
| Yosys | with its `yosys-abc` | 0.69 |
| gnuplot | Debian's gnuplot-nox | 6.0 patchlevel 2 |
| process kit | sky130A in `$PDK_ROOT` | sky130A |

xschem exits without a netlist when `HOME` has no `.xschem` folder, so the Makefile and `.ci/run` make one.

## Layout

| path | holds |
|---|---|
| `axtune/` | the Tcl steps: `template`, `netlist`, `euler`, `order`, `channel`, `arrange`, `draw`, `views`, `function`, `characterise`, `measure`, `place` (the one-dimensional placement and the block description), `def` (the slices' LEF, DEF and Verilog), `size` (the search and its record), `evaluate` (one point of the search), `datasheet`, and `axtune.tcl`, the command line |
| `cells/CELL/` | the schematic, the symbol, and `cell.tcl`, the pin plan and function written by hand |
| `mag/`, `lef/`, `lib/`, `verilog/`, `datasheets/` | committed views, generated by `make` and compared with the rebuilt ones by sign-off |
| `benches/` | hand-written ngspice decks: the re-measure decks `sleep_CELL.sp` that the specification's rows judge, our own checks, and probe decks in `benches/cases/` |
| `signoff/` | the configuration, the locked specification and the pending list |
| `tests/` | the tcltest suite, `cases/`, `fixtures/` and `faults/` |
| `slices/block.tcl` | the block description, its slices left to right |
| `slices/bus4_16/`, `slices/bus2_16/` | each slice's description, its generated netlist and its testbench |
| `flow/` | the stage timer, the OpenROAD pin-access run, the block's route, the Magic GDS of a cell, the block's GDS and a slice's simulation run |
| `doc/design_review.rst` | the review table, one row per design-review finding |
