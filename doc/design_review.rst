Design review table
===================

This table holds every finding of the design reviews of axtune: the review of the plan (R1 to R12 of "Design review of the architecture"), the review of the density, area-bound and slice changes (R13 to R17 in the same document), the review of the sizing loop (R18 to R22), the review of the arrangement search and the sizing loop's second pass (R23 to R27), the review of the measurement tolerance (R28 and R29), the second review of the plan, the probes of router access and of the density repair, and the findings of the builds of axtune_mux2_1 with the characteriser, of axtune_ebufn_2 with the fill cells, of the bus slice, of axtune_einvp_1, axtune_mux2i_1 and axtune_mux2_2 with the block of two slices, and of axtune_ebufn_1 and axtune_ebufn_4 with the whole bus2_16, and the mutants of the first draw and of the second draw. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it with its latest result.

Results come from the clean-clone run of ``.ci/run`` for the change that last touched the row, unless the row names another run. A row whose part is not built yet names the step of the architecture's order of work, or the repair, that builds it.

We rate a finding high when a shipped view or figure would be wrong or a signoff check would fail, medium when a flow step could not finish or a check could miss a fault, and low when only the cost or the bookkeeping suffers.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R1
     - Magic grows NSDM, PSDM and HVTP from the drawing, so abutted cells leave implant gaps under 0.38 um, and fill cells get no implant.
     - high
     - Every logic and tap cell carries MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP across its full width, split at the well edge.
     - signoff ``drc`` and ``abutment`` on every pair and flip; signoff ``routed`` DRC; ``draw-logic-hints`` and ``draw-tap-*`` in tests/draw.test
     - ``drc`` and ``abutment`` pass for every cell, and the draw tests pass. ``routed`` passes DRC in Magic and KLayout on bus4_16.
   * - R2
     - The sizing loop moved a W by 0.04 um in 80 evaluations, could not leave an infeasible start, and stopped at the first leakage bin edge.
     - high
     - Two phases, a pattern search with halving steps, L moves both ways, paired and row moves, bin edges tried first, an evaluation cap, and runs in folders of their own.
     - sizing runs on the four first cells, recorded in their sizing.csv; ``size-*`` in tests/size.test, with ``size-jobs-same`` for one job and four shuffled jobs
     - Built. einvn_1 converged after 13 rounds and mux2_1 was capped after 15, with its leakage ratio still falling by about 0.01 a round. mux4_1 was capped after 15 rounds, with each of its last five rounds gaining less than 0.01. ebufn_2, with its enable devices at the rails, was capped after 15 rounds with its leakage ratio at 0.38 (tt) and 0.60 (ss).
   * - R3
     - Leakage taken from VPWR and VGND alone missed the pfet drain-to-well current and picked the wrong worst vector of the kit's ebufn_2.
     - high
     - VPB tied to the VPWR source and VNB to the VGND source; a vector's leakage is the larger of the two supply sums.
     - ``characterise-ebufn2-well-current`` in tests/characterise.test on the kit's ebufn_2; ``built-leakage-einvn`` and ``built-leakage-mux2`` in tests/built/models.test, which run benches/check_leakage.sp with the four supplies apart and sum them by hand
     - Pass. The kit's ebufn_2 with TE_B = 1, A = 0 and Z held at 0 draws 4.52 pA from VPWR and VPB together and returns 1.49 pA through VGND and VNB. Every state of both cells agrees with the hand sums within 2 %.
   * - R4
     - A three-state output floats on TE_B rising, so no disable delay could be measured, while signoff's ``liberty`` requires the arc.
     - high
     - Disable arcs timed to a 10 % move of the output with a 100 kohm resistor to the opposite rail; enable arcs start at the opposite rail.
     - signoff ``liberty`` on axtune_einvn_1 and axtune_ebufn_2; ``built-disable-point`` in tests/built/models.test, which runs benches/check_disable_einvn_1.sp
     - Pass. signoff ``liberty`` passes on axtune_einvn_1 and axtune_ebufn_2 at both corners, and the einvn_1 disable point at 0.15 ns and 6 fF agrees with the second simulation within 2 %.
   * - R5
     - The plain search over edge orders would take about 12 hours per 13-edge mux4 network.
     - high
     - A depth-first search over paths that remembers (edges used, end vertex); the plain search only up to 9 edges.
     - ``euler-exhaustive-states-*`` in tests/euler.test on two 13-edge mux4 networks; ``cells-euler-*`` in tests/cells.test on every network of every cell, axtune_mux4_1's two 14-edge networks among them; the ``make unit`` stage time
     - Pass. The and-or mux4 network takes 75,007 remembered states.
   * - R6
     - Folding after the cover adds diffusion breaks that the cover does not count.
     - medium
     - Fold before the graph, one edge per finger, fingers of at least 0.42 um.
     - ``cells-breaks-*`` in tests/cells.test, which count the diffusion strips of each drawn row of every logic cell against the paths of its cover; ``netlist-fold-*`` in tests/netlist.test
     - Pass. A device of nf fingers is read as nf edges of W/nf, and a finger under 0.42 um or off the 5 nm grid is refused. axtune_ebufn_2 folds its output stack into two fingers per device, and each of its rows is one strip, as its cover is one path per network. signoff ``lvs`` matches the fingers to the schematic's W and nf.
   * - R7
     - A li1 branch beside a gate pad one half-track away leaves 0.06 um of li1 spacing, and neighbouring pads 0.19 um of poly spacing.
     - high
     - Two li1 shapes closer than 0.34 um, two poly pads closer than 0.48 um, and a pad closer than 0.42 um to another gate's poly line get a constraint edge that staggers them. A pair that can sit nowhere is moved apart by the arrangement step.
     - ``channel-pad-*``, ``channel-vertical-*`` and ``channel-units-*`` in tests/channel.test; ``arrange-repair-*`` in tests/arrange.test; signoff ``drc`` on every cell
     - Pass with gates at the rule distances. signoff ``drc`` passes on axtune_einvn_1 at 2.30 um and axtune_mux2_1 at 4.14 um.
   * - R8
     - Pin sides taken from the placement would ask for a layout other than the shipped one.
     - medium
     - Pin sides come only from cells/CELL/cell.tcl; the placement orders and flips the drawn cells.
     - signoff ``routed`` passing ``uses`` for every cell
     - Pass. The placement orders the drawn cells by their nets, flips odd bits, and reads pin positions from the cells' LEF. ``routed`` passes ``uses`` on the block of bus4_16 and bus2_16 for all nine logic cells and axtune_tap_1, in the clean-clone run of ``.ci/run`` that completed bus2_16. The fill cells have no devices, and the slices have no gap for them.
   * - R9
     - Extra corners would leave committed Liberty files that CI never rebuilds.
     - low
     - ``make corners`` writes to build/ only.
     - ``[[rebuilt]]`` naming exactly the tt and ss Liberty files; ``characterise-command-*`` and ``characterise-checked-corner-*`` in tests/characterise.test for corners that the kit has no section for or that do not read
     - Pass. ``make corners`` writes build/lib/axtune__ff_n40C_1v95.lib and build/lib/axtune__tt_125C_1v80.lib beside the two signed-off files, and ``[[rebuilt]]`` names lib/axtune__tt_025C_1v80.lib and lib/axtune__ss_100C_1v60.lib one by one, so a work tree that has run ``make corners`` still passes it. The README says that the two extra corners are not signed off.
   * - R10
     - The A0/S swap could fail in characterisation or agree with a derived function before ``logic`` saw it.
     - medium
     - The fault's build re-netlists and redraws axtune_mux2_1 only; functions are written by hand in cell.tcl.
     - signoff ``faults`` reporting the entry caught by ``logic``
     - Pass. The fault ``mux2_a0_s_swap`` swaps A0 and S at every device of the schematic, and its build remakes only axtune_mux2_1's netlist, layout and LEF.
   * - R11
     - Characterisation with every side state would take 88 CPU-minutes for one mux4_1 table set, and CI more than an hour on 2 cores.
     - medium
     - Stages budgeted in CPU-minutes, one ngspice process per arc table, the slowest side state found at the table's centre and corners.
     - the stage table in the CI log, and one line of CPU-minutes per cell and corner from the characteriser
     - See the stage table below. Each arc runs in one ngspice process, and a table's side state is chosen from its centre and four corners. The transient step was made coarser for mux4_1 (see the build of axtune_mux4_1).
   * - R12
     - One spilled net per cell refused two spills that fit one track.
     - low
     - The spill track takes any nets whose spans do not overlap; a second track is the error.
     - ``channel-spill-1`` (two disjoint spills accepted), ``channel-spill-2`` and ``-3`` (overlapping spills refused) in tests/channel.test
     - Pass. axtune_ebufn_2 puts the node between its pull-up stacks on the spill track.

Review of the density, area-bound and slice changes
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R13
     - On the 0.23 um column grid a width change costs 3 half-tracks, so einvn_1 at the hd sizes is 3.22 um wide against 2.30 um.
     - high
     - Gates and contacts at the rule distances on the 5 nm grid; phase 1 counts width excess; a row move; width known from the plan.
     - the width breakdown in every plan report; ``arrange-einvn-width-own`` and ``arrange-einvn-width-hd`` in tests/arrange.test; a unit test of phase 1
     - Pass for the placement. axtune_einvn_1 is 2.30 um (5 tracks) wide at its own sizes and at the hd sizes, against 3.68 um before. Its breakdown is contacts 0.43, width changes 0.475, uncontacted nodes 0.36, end margins 0.56, channel clearances 0.31 and rounding 0.165 um. Phase 1 and the row move come with the sizing loop (order of work, step 5).
   * - R14
     - S0 and OE_N each drive pins in two cells of a bit that never overlap in x, so one vertical track cannot reach both.
     - high
     - One met2 track across the slice per select or enable, and a met3 branch in every bit to the second pin.
     - signoff ``routed`` on bus4_16; the slice's track report per gap
     - Pass. flow/slice.tcl draws each trunk with a via stack to its pin in every bit and a met3 branch in every bit to the other pin, since the detailed router ran its own met2 lines instead (see the build of the bus slice). The report shows S0 at 6.21 um and OE_N at 19.09 um with a branch in 16 of 16 bits, and the met3 tracks used in each gap, 4, 4, 2, 3 and 2, equal those that the placement counts.
   * - R15
     - A shared column of two nets can make the vertical constraint graph cyclic, as in a clocked-inverter mux2.
     - medium
     - A column of two nets only while the graph stays acyclic; otherwise separate columns, with the cost in the plan report.
     - tests/cases/channel/shared_cycle, whose two shared columns cut their poly opposite ways: ``arrange-shared-cycle-refused`` and ``arrange-shared-cycle-split`` in tests/arrange.test
     - Pass. The channel refuses the two cuts as a cycle, and the arrangement splits one column and keeps the other. A split costs at least a poly pitch of 0.36 um, which the breakdown shows as gate pitches.
   * - R16
     - Two gates over an uncontacted node need 0.36 um, which the 0.23 um grid rounds to 0.46 um, the contacted pitch.
     - medium
     - The 5 nm placement grid of R13, and a breakdown line for uncontacted nodes.
     - ``arrange-stack-three-columns`` in tests/arrange.test
     - Pass. The stack's gates sit 0.36 um apart, at 0.495, 0.855 and 1.215 um. In a whole cell a poly pad cannot sit 0.36 um beside a gate line that crosses the channel, so the channel moves such gates to 0.42 um, which the breakdown shows as channel clearances.
   * - R17
     - 9.66 * 4.08 in floating point exceeds a written bound of 39.4128 um2, so a cell exactly as wide as its neighbour failed.
     - medium
     - The bound is the hd width in whole tracks, compared as a whole number.
     - ``arrange-bound-at``, ``arrange-bound-over`` and ``arrange-bound-ragged`` in tests/arrange.test; ``netlist-plan-area-*`` in tests/netlist.test; ``cells-bound-*`` in tests/cells.test, which asks for a pending width row for every cell over its bound
     - Pass. cells/axtune_einvn_1/cell.tcl holds 5 tracks, and the cell uses 5. axtune_mux2_1 holds 9 and uses 9.

Review of the sizing loop
-------------------------

R18 to R22 of "Design review of the architecture" were raised before the sizing loop was filed. R21 and R22 concern the measurement, and R18 to R20 the loop itself.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R18
     - An evaluation cap ended every sizing run before the search converged, with the W step still coarser than the 0.01 um leakage bins.
     - high
     - The search stops on convergence or at 30 rounds, and a device map gives each group's next bin edge as a move of its own.
     - the sizing.csv of each sized cell, saying converged or capped; ``size-bin-edge-*`` in tests/size.test, a search on a made-up cost with a one-grid-step bin
     - Built. The search test passes. All four second runs converged, after 5 to 12 rounds (their sizing.csv).
   * - R19
     - One point that the generator refused stopped the whole sizing run.
     - high
     - A refusal or a point in the pfet bin defect is infeasible with its reason, found by the plan step before any simulation. Only a crash or a missing or unparsed result stops the loop.
     - ``size-refused-*`` in tests/size.test, where one move of a round is refused and the round goes on; the refused points in sizing.csv
     - Built. The test passes. The four records of the second runs list 12, 230, 87 and 37 refused points with their reasons, and no run stopped on one.
   * - R20
     - Feasibility judged on a few arcs let a longer enable pfet slow an untimed arc, and the written-back cell failed its delay row.
     - high
     - Every evaluation times every arc at the slowest side state of the last accepted point, and the best point of a round is timed at every side state before it is accepted. ``make measure`` already times every arc at every side state and keeps the slowest.
     - ``measure-figures-*`` in tests/measure.test; ``size-slower-arc-*`` and ``size-side-state-*`` in tests/size.test, where only one arc slows or a best point is slow at a side state it was not timed at
     - Pass. Each evaluation of the loop times every arc, the disable arcs too, at the last accepted point's slowest side states, and each accepted point at all of them. ``make measure`` repeats each written-back point within 2 % of its record in every CI run.
   * - R21
     - The loop's bench and the separate deck differ slightly, so a point just under 1.10 in the loop can fail the row in CI.
     - high
     - ``make disagreement`` writes d, the deck's delay ratio over that of ``make measure`` less 1, per cell and corner, and each cell.tcl records it with its run. The loop will hold itself to 1.10 / (1 + d).
     - build/measure/disagreement.report in every CI run; ``measure-disagreement-*`` in tests/measure.test
     - Pass. Every d lies within 0.0001 of zero, on the sized cells too, since the decks time each edge from its own operating point as ``make measure`` does. A first deck that timed the second edge of a pulse read 1 % fast, because inner nodes had not settled back to their leakage levels.
   * - R22
     - An agreement of leakage ratios could hide the least-vector fault, where the same wrong vector is picked for both cells.
     - medium
     - The agreement rows compare absolute worst-vector currents, the deck's over ``make measure``'s, between 0.95 and 1.05.
     - the fault ``least_vector`` with ``fails = "spec:mux2_1_leak_agreement"``
     - Pass. Every agreement row reads between 0.99997 and 1.00001. On mux2_1 the worst vector leaks 4.5 times the least at tt, so the fault moves the row far outside its band. einvn_1's two driver-off vectors differ by only 0.1 % at tt, so its row could not catch the fault there.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - tap implants
     - The common hints put PSDM over the tap's n-well tap and NSDM over its substrate tap, so neither is a dependable tie, and LVS does not see it.
     - high
     - The tap takes NSDM over its n-well tap and PSDM over its substrate tap, each held 0.38 um off the well edge.
     - the fault ``tap_implant_hints`` caught by signoff ``drc``; ``draw-tap-*`` in tests/draw.test
     - Pass. signoff ``faults`` catches the planted hints.
   * - inputs on pass-gate channels
     - A data input on a transmission-gate channel leaks into another input, which neither supply sum counts: 4.22 pA out of A1 against a 4.70 pA figure at ss.
     - medium
     - The netlist check refuses a logic input that reaches a source or drain.
     - benches/cases/pass_gate_input_leak.sp; the fault ``input_on_channel`` caught by tests/netlist.test
     - Pass. signoff ``faults`` catches the disabled check.

The bench figures of the second case are from benches/cases/pass_gate_input_leak.sp with the kit's HSPICE compatibility mode:

.. list-table::
   :header-rows: 1

   * - corner
     - out of A1 (pA)
     - leakage figure, larger supply sum (pA)
   * - ss, 100 C, 1.60 V
     - 4.22
     - 4.70
   * - tt, 25 C, 1.80 V
     - 0.23
     - 2.06

Without the compatibility mode the same deck gives 5.93 pA out of A1.

Probe of router access
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - pin access
     - The detailed router found no access point for TE_B of axtune_einvn_1, whose LEF pin was 0.17 x 0.08 um of li1 beside an mcon, nor for Z, whose own met1 trunk was written as OBS over its pin.
     - high
     - The LEF writer takes all of a pin's li1 and met1 into its PIN, so each pin holds a whole mcon on its track and its own trunk; only inner nets are OBS.
     - flow/pin_access.tcl on every row cell in R0 and MX (``make pin-access``); tests/pin_access.test, with the LEF as first landed, which must fail on TE_B
     - Pass. After the density repair axtune_einvn_1 has 14 access points on A, 4 on TE_B and 7 on Z, in R0 and in MX. The first-landed LEF fails with none on TE_B, and signoff ``faults`` catches the planted ``lef_pin_only``. tests/pin_access.test: 11 passed.

Probe of the density repair
---------------------------

We drew einvn_1 at other lengths and widths with the new placement and ran Magic's full DRC on each, outside the test suite. Lengths of 0.18, 0.25 and 0.5 um on every gate, all widths at 0.42 um, and the three-high stack and shared-cycle cases of the unit tests came out clean apart from the tap rules (nwell.4, LU.2, LU.3), which a lone logic cell cannot meet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - gate lines of mixed length
     - When the two gates of one net in a column had different lengths (MP_A at 0.35 um under MN_A at 0.15 um), the draw step painted one poly line at the last gate's length, which left the other gate's poly short (poly.8) and drew a different L.
     - high
     - Each gate gets a poly line of its own length from its row to the pad.
     - ``draw-gate-lines-own-length`` in tests/draw.test on tests/cases/arrange/einvn_mixed_lengths.spice
     - Pass. The test fails on the drawing code as it was. Magic extracts L = 0.35 and 0.25 um where the case sets them.
   * - wide rows
     - With pfets of 1.2 um or more beside nfets of 0.65 um, the channel holds 4 tracks, and einvn_1 needs 5. The arrangement step refuses the cell and names the nets that could not rise to the spill track.
     - medium
     - None yet. The refusal is an error, so the sizing loop must count such a point as infeasible. A pull-up of 1.2 um is twice the hd einvn_1's widest pfet.
     - the probe above, not a unit test
     - Open. Named for the sizing loop (order of work, step 5).

Build of axtune_mux2_1 and the characteriser
---------------------------------------------

axtune_mux2_1 is the first cell with twelve devices. Its first layouts showed four faults of the generator, and the characteriser met one cost that the architecture did not foresee.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - pads of one net
     - Two poly pads of S on one track, 0.43 um apart, left 0.16 um of poly between them. Magic's poly.2 holds within a net too.
     - high
     - Pads of one net on one track closer than the poly space are joined by poly. A gate column between them would be shorted, which is an error.
     - ``draw-bridge-*`` in tests/draw.test, at 95 and 96 units apart and across a gate; signoff ``drc``
     - Pass.
   * - landings of one net
     - Two mcon landings of A0 0.365 um apart, just over the mcon pitch, left 0.075 um of met1 between them (met1.2).
     - high
     - Pins of one net share a landing when their landings would stand closer than the met1 space, not the mcon pitch.
     - ``draw-clusters-*`` in tests/draw.test, at 85 and 86 units apart; signoff ``drc``
     - Pass.
   * - one sweep direction
     - The left-edge channel router packs from the left only. Of the four orientations of mux2_1's two sub-cells only one routed in the 7 tracks of its channel, and it put X on the left against the pin plan.
     - medium
     - Where the sweep from the left spills, the same pins are swept from the right, mirrored. Conflicts between shapes do not depend on the direction, so the tracks found hold for the cell as drawn. Of two arrangements of equal width, the one whose ports keep their planned sides better is kept.
     - ``cells-sides-*`` in tests/cells.test; ``arrange-side-cost-*`` in tests/arrange.test
     - Pass. mux2_1 has A0 and A1 at 1.15 um and X at 3.91 um, and needs 6 channel tracks instead of 7.
   * - wide rows in mux2_1
     - The channel height is set by the widest device of each row. With the hd output stage (pfet 1.0 um, nfet 0.65 um) mux2_1's channel has 5 tracks and the mux needs 6, so the cell is refused.
     - medium
     - The output stage is drawn at 0.75 and 0.5 um. Pre-layout, A0 to X rising then takes 187 ps against 170 ps for the hd cell, and falling 239 ps against 245 ps, at 100 ps and 10 fF. The channel now also takes tracks beside narrow devices (see the build of axtune_mux4_1).
     - the plan report's channel line
     - Open. The sizing loop decides the sizes and counts points that do not route as infeasible (order of work, step 5).
   * - sub-cell sign on mux2_1
     - The direction-sign fault cannot move a pin of mux2_1 or einvn_1, since each of their networks is one Euler path and so one sub-cell. The plan is the same with and without the patch.
     - low
     - None. The cells-sides tests check the pin sides of every cell, and the fault stays caught by the ordering tests.
     - ``cells-sides-*`` in tests/cells.test; the fault ``subcell_direction_sign``
     - Open as a pending row until a cell has several sub-cells in a row. Each network of ebufn_2 and mux4_1 is one Euler path too.
   * - two ports on one bus track
     - mux2_1 has its A0 and A1 pins both on the bus track at 1.15 um, on channel tracks 0.34 um apart in y. Each port takes the track nearest its net, and with a track of its own per port the channel does not route. In the slice, the met2 stubs of both pins would stand on one x.
     - medium
     - None yet. The pin-access run finds access points for both, 3 on A0 and 6 on A1, in R0 and in MX.
     - ``make pin-access``
     - Open. The routed slice judges it (order of work, step 4).
   * - model loading and reset
     - ``alterparam`` with ``reset`` took 1.3 s a point on einvn_1, as the netlist is read again, against about 0.17 s for a transient alone. Loading the models takes about 8 s.
     - low
     - Each job drives one ngspice process through a pipe and changes the load, the ramp and the side levels with ``alter``, which needs no reset.
     - the characteriser's CPU-minutes per cell and corner in the CI log
     - Pass. See the stage table.

Build of axtune_ebufn_2, axtune_mux4_1 and the fill cells
----------------------------------------------------------

axtune_ebufn_2 is the first cell with folded devices and the first whose channel overflows. axtune_mux4_1 is the largest cell of the release, and it routed only after a change of topology and of the channel's height. The fill cells are the frame of a logic cell with nothing inside.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - a spill that frees the nets below it
     - ebufn_2's pull-up middle node has only pull-up contacts, two of them, and lies above four other nets in the constraint graph. The left-edge router placed it in the channel first and ran out of tracks, and a spilled net held every net below it out of the channel too.
     - high
     - When the channel overflows, nets whose pins are all pull-up contacts go to the spill track first, in sets from the smallest, and the first set that lets every other net in is kept. A pull-up contact rises inside its own row, so only other pull-up li1 beside it blocks the rise.
     - ``channel-spill-first-*``, ``channel-vertical-3`` and ``channel-spill-4`` in tests/channel.test
     - Pass. ebufn_2 routes in 6 channel tracks with its middle node on the spill track.
   * - a whole-number W in fingers
     - xschem writes W=1 for a 1 um device, and Tcl divided it by nf=2 as whole numbers, which gave fingers of 0 um and refused the schematic.
     - medium
     - The finger width is worked out in floating point.
     - ``netlist-fold-whole`` in tests/netlist.test
     - Pass.
   * - repairs for an overflow
     - An overflow gave the repair loop no cause to act on, so a channel one track short was refused outright.
     - medium
     - An overflow names the pin pairs along the longest chain of its constraint graph, and the repairs move one pair apart, as for a cycle.
     - ``channel-chain`` and ``channel-longest-chain`` in tests/channel.test
     - Pass. The plan report gives the cost as channel clearances, 1.125 um in ebufn_2.
   * - causes of an unreachable spill
     - Reading the change found that a routing whose spilled net has a pull-down pin asked for its longest chain with the options of the Tcl catch in place of the channel options. The error that followed read as a refusal, so such an arrangement was dropped without its repairs. Pins with a cycle also had no longest chain.
     - medium
     - The channel options keep a name of their own, and the pins of a cycle give the pairs of the cycle as causes.
     - ``arrange-unreachable-spill-causes`` in tests/arrange.test; ``channel-longest-chain-cycle`` in tests/channel.test
     - Pass. No committed layout changed.
   * - landings on neighbouring tracks
     - ebufn_2's first layout had the landings of Z and of the pull-down middle node on neighbouring tracks with centres 0.345 um apart. The landings are 0.29 by 0.23 um, so their corners stood 0.12 um apart (met1.2 in Magic and KLayout).
     - high
     - Pins of different nets whose landings are closer than 0.376 um keep two tracks apart. This reach is worked out from the rules in the generator.
     - ``channel-landing-*`` in tests/channel.test, at 75 and 76 units; ``arrange-landing-reach`` in tests/arrange.test against the hand figure; signoff ``drc``
     - Pass. The rule cost ebufn_2 one track of width.
   * - mirrored arrangements
     - Of ebufn_2's narrowest arrangements, the only one at its width had A on the right of Z.
     - medium
     - The mirror image of an arrangement is as wide, so each is ranked by the better side cost of itself and its mirror, and is drawn mirrored where that is better. Of equal ones, the unmirrored is kept.
     - ``arrange-mirrored-*`` in tests/arrange.test, ``draw-mirror`` in tests/draw.test, ``cells-sides-*`` in tests/cells.test
     - Pass. einvn_1 is now drawn mirrored too, with A further left, and its layout, LEF, Liberty and Verilog were rebuilt.
   * - ebufn_2 over its area bound
     - ebufn_2 is 11 tracks (5.06 um) wide against 9 for the hd cell. With the hd output stage of 2.0 um pfets and 1.3 um nfets in two fingers the channel does not route at all.
     - medium
     - The arrangement search over the repairs (R25), and the enable devices moved to the rails as in the kit cell (R23). With them the hd output stage of 2.0 um pfets and 1.3 um nfets in two fingers, with the inverters as wide, fits 9 tracks.
     - ``cells-bound-axtune_ebufn_2`` in tests/cells.test, which fails while the cell is within its bound and the pending list still has a width row
     - Pass. ebufn_2 is 9 tracks (4.14 um), and its width row has left the pending list.
   * - mux4_1 in the kit's topology
     - The kit cell selects by S1 with transmission gates and an output inverter. Every stage then has a node contacted in both rows between gates of both rows (M0, M1 and XB), which makes a constraint cycle or a meeting of li1 and pads. With the clocked inverters' select devices at the rail no arrangement routed in the 7 channel tracks, with 5 more tracks one did at 23 tracks wide against the bound of 21, and with the data devices at the rail the repairs had not converged after 50 rounds, at 11 um.
     - high
     - axtune_mux4_1 selects by S1 with two more clocked inverters, which drive X. Each network is then one Euler path of 14 edges, and each node contacted in both rows has a data gate between its two contacts, as in mux2_1. The output stage is a stack of two, 0.84 um (pfets) and 0.5 um (nfets), the widest that routes within the bound.
     - ``cells-*-axtune_mux4_1`` in tests/cells.test (cover, layout, bound, sides, breaks); signoff ``drc``, ``lvs``, ``logic``, ``liberty`` and ``arcs``
     - Pass. mux4_1 is 21 tracks (9.66 um), the width of its hd neighbour. Its delay against the hd cell is for the re-measure decks and the sizing loop to judge.
   * - channel height beside narrow devices
     - The channel's height was set by the widest device of each row, so mux4_1's output stage at 0.84 and 0.5 um cost it two of its 7 tracks over the whole cell.
     - medium
     - The tracks go on at the met1 pitch into the room that narrower devices leave, and each wider device blocks the tracks within the pad clearance of its diffusion, from the gate before it to the gate after it. A net takes a track only where its span meets no blocked stretch, and the assignment is moved down to track 0 only where no net lands on a blocked stretch.
     - ``channel-blocked-*`` in tests/channel.test (a stretch that meets a span and one a column short of it); ``arrange-channel-tracks`` and ``arrange-track-blockage*`` in tests/arrange.test against hand figures, with a track at the clearance and one unit nearer; signoff ``drc``
     - Pass. mux4_1 routes in 7 tracks with its output stage. einvn_1 and mux2_1 keep their widths.
   * - implants of taps in neighbouring rows
     - With mux4_1 in the library, signoff's abutment sample put taps of neighbouring rows side by side across a rail, so that their NSDM met corner to corner at the rail (nsdm.1, nsdm.2, psdm.1 and psdm.2). The tap took its own implant up to the rail.
     - high
     - As in the kit's cells, every cell's hints reach 0.19 um past each rail, NSDM at VGND and PSDM at VPWR, and the tap keeps that rail implant too, with its tap diffusions moved inwards so that their grown implant stops where the strip begins. The tap's hints are two rectangles per implant.
     - ``draw-tap-*`` and ``draw-logic-hints`` in tests/draw.test; signoff ``abutment`` and ``drc``; the fault ``tap_implant_hints``
     - Pass. All layouts were rebuilt with the new hints.
   * - transient step
     - Characterising mux4_1 at one corner took 15.98 CPU-minutes, since each transient ran at a step of a 5000th of its length.
     - medium
     - The largest step is a 1000th of the transient's length, 1 ps at least (``transient_steps`` in the template). On mux4_1's A0 arc at tt every figure of the job stayed within 0.5 % of the finer step, and the job took 40 s instead of 106 s.
     - signoff ``arcs``, which simulates the tables again; ``built-disable-point`` and ``built-leakage-*`` in tests/built/models.test
     - Pass. See the stage table.

Build of the bus slice
----------------------

bus4_16 is the first block of the release and the routed block of the signoff configuration. Its findings come from placing it, routing it in OpenROAD and from the tests of the placement. Results are from the clean-clone run of ``.ci/run`` at 757f6fe.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - open nets
     - The paper counts a cell's open nets as every net that is started and not finished. Growth from both ends by that count put mux2_1 next to the right end, and the row needed 6 met3 tracks between einvn_1 and mux2_1. We ran that count once outside the test suite.
     - medium
     - A cell's open nets are those open at the cut beside it, on the side that it grows. Each count is then the track count of one gap of the final row, and the largest is the row's.
     - ``place-slice-bus4-16-order`` and the growth cases in tests/place.test
     - Pass. The placement is mux4_1, mux2_1, ebufn_2, einvn_1 with 4, 4, 2, 3 and 2 tracks, against 5 in one gap as listed.
   * - trunk spines
     - With the trunk as a pin along the slice, the detailed router touched it once and ran its own met2 lines through the S0 pins of mux4_1 and of mux2_1 in every bit, so S0 took two tracks across the slice.
     - high
     - flow/slice.tcl draws each trunk, its via stack in every bit and its met3 branch as a special net, which the router leaves alone and routes around.
     - the slice report's branch count per trunk, which fails below 16 where a net has a second pin; signoff ``routed``
     - Pass. S0 and OE_N have a branch in 16 of 16 bits.
   * - power straps
     - pdngen put a one-strap met2 stripe of VPWR at 10.81 um instead of over the left tap column, where it shorted S0 in every bit.
     - high
     - The straps are drawn with the database calls, over the tap columns that the script finds, with an M1M2_PR via on every rail of their net.
     - signoff ``routed`` DRC and LVS
     - Pass.
   * - branch tracks
     - A branch on the met3 track of an end pin cost the router 27 iterations and 5.6 CPU-minutes. In the listed order the branches of S0 and OE_N lay on one track and overlapped, a short that the router does not see between two special nets.
     - high
     - Each branch takes the nearest met3 track of its bit that keeps the met3 spacing from the end pins and the other branches. The bus ports of the description sit off the branch track.
     - the listed route, whose report counts 5 tracks used where the placement needs 5; signoff ``routed`` on the placed route
     - Pass. Both routes end with no violation, in 5 s each.
   * - taps
     - The first tap rule put an inner tap before the first cell out of reach, even where a tap already stood there, and refused two cells of 20 um.
     - medium
     - A tap goes before the cell when it reaches the first uncovered point from there, otherwise after the cell, and a point that no tap can reach is refused.
     - ``place-row-*`` in tests/place.test
     - Pass.
   * - garbled inputs
     - A track written 01 passed beside track 1, a LEF cut off inside a pin was read as whole, and a failure in the listed row left the placed DEF behind.
     - medium
     - Tracks are whole numbers without a leading zero, a LEF must end its pins and its macro, and the slice command writes nothing until both rows are made.
     - ``place-slice-shared-track-zero``, ``place-lef-truncated*`` and ``place-command-late-failure`` in tests/place.test
     - Pass.

Build of the sizing loop
------------------------

The loop was built and run on axtune_einvn_1. Its findings come from that run and from the tests of the search.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - L ladder
     - The template's L ladder held 0.35 and 0.50 um. At 0.50 um a pfet_01v8_hvt finger of 0.42 um draws 0.44 uA off at ss, the bin defect of the architecture.
     - high
     - The ladder is the architecture's, 0.15 to 0.60 um with 0.36 um in place of 0.35. A point that puts any finger over 1 nA in the device map is infeasible before it is drawn.
     - ``built-size-device-map`` in tests/built/size.test, which holds ten entries of the map against the architecture's table within 3 %
     - Pass. Every entry agrees within 3 %.
   * - record commas
     - The first run of einvn_1 converged after 212 evaluations and then stopped, because the record writer refuses a comma and a refused point's reason quoted the generator's message with commas.
     - medium
     - The evaluation writes the generator's commas as semicolons. The run was made again from the start.
     - ``size-record-comma`` in tests/size.test shows the writer's refusal; the second run of einvn_1 wrote its record
     - Pass.
   * - deck exit
     - signoff sim exits 1 when any row of a bench misses. On a new point the agreement row always misses, since make measure still holds the old sizes.
     - low
     - The write-back reads the leak and delay ratios that signoff sim prints and judges them itself. A run that prints neither fails.
     - the write-back of einvn_1
     - Pass. The deck read 0.6246 and 1.0880 at tt, and 0.6315 and 1.0977 at ss.
   * - evaluation cost
     - One evaluation of einvn_1 takes about 40 CPU-seconds against the 20 to 25 of the architecture, as each of its eight measurement jobs starts ngspice and loads the models. mux2_1's first round holds about 80 evaluations of ten jobs each.
     - medium
     - None yet. One ngspice session per corner for all jobs of an evaluation would cut most of the loading.
     - the stage time of make size
     - Open. einvn_1 took 1356 s and 152.4 CPU-minutes on nproc 8. mux2_1, ebufn_2 and mux4_1 are not sized yet.
   * - search gaps
     - The search changes finger counts only in its first round. A deck that fails on the chosen point stops the write-back, where the architecture goes on with the search.
     - low
     - None yet. Both are written down here and in the README.
     - the tests of the search
     - Open.

Stage times
-----------

The clean-clone run of ``.ci/run`` at 8261e51 gave these stage times on a machine with nproc 8.

.. list-table::
   :header-rows: 1

   * - stage
     - wall (s)
     - CPU-minutes
     - budget, CPU-minutes
   * - make unit (547 tests)
     - 24.3
     - 0.41
     - 2
   * - cell builds
     - 7.4
     - 0.12
     - 5
   * - extraction and characterisation, tt and ss
     - 321.4
     - 21.88
     - 30
   * - own checks of the built views (make check)
     - 10.4
     - 0.18
     -
   * - pin access
     - 3.5
     - 0.06
     -
   * - signoff run
     - 31.3
     - 1.91
     - 46
   * - all of make test
     - 398.8
     - 24.58
     - 100

The characteriser's own lines in the same run give the CPU-minutes of each cell and corner.

.. list-table::
   :header-rows: 1

   * - cell
     - jobs
     - tt_025C_1v80
     - ss_100C_1v60
   * - axtune_einvn_1
     - 7
     - 0.91
     - 0.98
   * - axtune_mux2_1
     - 6
     - 1.06
     - 1.36
   * - axtune_ebufn_2
     - 7
     - 1.14
     - 1.13
   * - axtune_mux4_1
     - 10
     - 7.71
     - 7.42

Characterisation takes longer in wall time than its CPU time over 8 cores, since the two corners run one after the other and each waits for its longest arc job. We estimate that on 2 cores the 24.58 CPU-minutes of make test take about 13 minutes of wall time. We did not run it on 2 cores.

Sizing runs of the four first cells
-----------------------------------

The runs of make size on mux2_1, ebufn_2 and mux4_1, the clean-clone run of .ci/run after mux2_1 was written back, and the clean-clone run after ebufn_2 was sized within its nine tracks found these.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - a router mcon beside the cell's own
     - After mux2_1 was sized, the detailed router landed an mcon on the li1 of its A0 pin a few nm off the mcon under the pin's met1. The two made one cut longer than 0.17 um in every bit of bus4_16 (ct.1_b in KLayout), while the router's own check and Magic's passed.
     - high
     - Each cell's LEF lists the cell's mcons under OBS, so that the router keeps its own mcons clear of them and lands on the met1 instead.
     - ``views-contacts-*`` and ``views-cuts-*`` in tests/views.test; signoff ``routed``
     - Pass. ``routed`` passes DRC in Magic and KLayout, and ``lef`` passes with the new OBS.
   * - a spilled net's strap beside a top-track pad
     - The sized ebufn_2 put gate pads on the top channel track beside the two pull-up contacts of up_middle, which rises to the spill track. Drawn from the channel side, each strap ended 0.02 um below the diffusion edge, 0.14 um above the pad's li1, and li.3 failed in ``drc``, ``abutment`` and ``routed``. The sizing loop does not run DRC, so the chosen point carried the fault to sign-off.
     - high
     - A pull-up strap of a spilled net takes its licons from the channel side limit of a supply strap up to the rail-side limit of any other strap, so it clears both the pad and the li1 rail.
     - ``draw-contacts-up-spilled-*`` and ``draw-contacts-spilled-net`` in tests/draw.test; signoff ``drc``, ``abutment`` and ``routed``
     - Pass. ``draw-contacts-spilled-net`` gives the old straps 0.02 um below the edge and the new ones 0.015 um above it. ``drc`` and ``abutment`` pass in a run of ``signoff run --only`` on the work tree of the fix.
   * - a refused point ranked over a wider one
     - A point that the generator refused had no width and so no excess, and phase 1 ranked it before ebufn_2's start, which was over the area bound. The run moved onto a point that could not be drawn.
     - high
     - A refused point ranks by its excess only when it is over the area bound. Any other refused point ranks behind all of them.
     - ``size-rank-refused-other`` in tests/size.test, in both orders
     - Pass. The run of ebufn_2 was repeated with the fix.
   * - a slice case tied to a cell's pins
     - The late-failure case of the slice command needed two pins of mux2_1 on one met2 track, which the sized cell no longer has.
     - medium
     - The case keeps the LEF of mux2_1 at its starting sizes in tests/cases/place/late_failure_lef.
     - ``place-command-late-failure`` in tests/place.test
     - Pass.
   * - a fault refused by its build
     - The least-vector fault made make measure's comparison with the sizing records fail, and signoff counts a failed build as no catch.
     - medium
     - The fault's build is make build-measure, which stops before that comparison, so that the agreement row of mux2_1 is the catch.
     - the fault ``least_vector``
     - Pass. ``faults`` passed 6 of 6 in a run of ``signoff run --only faults`` on the work tree of the commit that wrote mux4_1 back.

Review of the arrangement search and the sizing loop's second pass
------------------------------------------------------------------

R23 to R27 of "Design review of the architecture" come from the review of the arrangement search, the sizing loop's second pass and the second slice. R23 and R25 concern the arrangement search and axtune_ebufn_2, and R24, R26 and R27 the sizing loop, whose second pass is step 7 of the order of work.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R23
     - The only nine-track arrangements of ebufn_2 that the search had found had single output fingers, which a pre-layout run put at 1.35 times the hd delay, so ebufn_2 could not pass its rows within nine tracks.
     - high
     - The widest nine-track point of each stack order is drawn, extracted and measured before the sizing run. The search looks for a two-finger output stage too, and ebufn_2 is a listed miss if none passes.
     - make measure on both points in copies of the work tree; the sizing run of ebufn_2; ebufn_2's spec rows in CI
     - Built. With the enable devices next to Z, the nine-track points found go up to two pfet fingers of 0.84 um over one nfet finger of 0.42 um, at 1.32 (tt) and 1.49 (ss) times the hd delay. With the enable devices at the rails, the kit's output stage of two fingers of 1.0 um over two of 0.65 um fits 9 tracks at 0.93 and 0.92. ebufn_2 now uses that order, and its sizing run reached leakage ratios of 0.38 and 0.60 at delay ratios of 1.06 and 1.08. Both spec rows pass.
   * - R24
     - Phase 1 would refuse every best point that fails a bound at every side state, so it could never accept a point.
     - high
     - In phase 1 the best point is accepted when its excess at every side state is below the current point's.
     - ``size-phase-1-side-states`` in tests/size.test, a made-up cell that starts over both bounds, whose first accepted point is still over both at every side state
     - Pass. The search accepts that point in round 1 and reaches a feasible one.
   * - R25
     - A search over the repairs cut only at the best width could take 50,000 nodes of 2 to 12 ms each on a point that has no arrangement within the bound.
     - high
     - The search runs only when the greedy choice is over the bound or refused, places each state once, stops at the first arrangement within the bound, and ends after 2,000 nodes.
     - ``arrange-search-*`` in tests/arrange.test, with a search at its node limit and one node under it; the plan reports
     - Pass. No built cell searches, as each greedy choice is within its bound. In the sizing run of ebufn_2, 88 points ended at the node limit with no arrangement that routes. In a scan of the plan step alone over 140 output-stage sizes of ebufn_2, made to choose its stack order and not kept, each of the 121 plans whose search found no arrangement took 7.5 to 17.6 CPU-seconds.
   * - R26
     - The cost stated for a sizing run left out the cap, so a mux4_1 run to 30 rounds would take about twice the 20 minutes stated.
     - medium
     - The plan states the cost at the cap.
     - the wall and CPU time of each sizing run in its record
     - Pass. The second run of mux4_1 converged after 12 rounds and 480 evaluations, in 1718 s and 153 CPU-minutes with 6 jobs on a machine that it shared, about 19 CPU-seconds an evaluation. On an idle machine one of its evaluations takes 14 to 15 CPU-seconds, against 65 before. None of the four second runs reached the cap.
   * - R27
     - A tolerance on the first key of the objective was not transitive, so a round's best point depended on the order of comparison.
     - medium
     - The larger ratio is rounded to three decimals and compared first, then the smaller ratio.
     - ``size-objective-*`` in tests/size.test, with two points whose rounded larger ratios tie in both orders and the three points of the failing case in all six orders
     - Pass. The tied points give the one with the smaller second ratio in both orders, and the three points give P1 in every order, since 0.6005 rounds to 0.601 as a double.

Second sizing runs of the four first cells
------------------------------------------

The second runs of make size on the four first cells, with the loop of step 7 of the order of work, and the measurements of one evaluation before and after found these. We set aside four runs: einvn_1 at d4148d4 and ebufn_2 at e8ef1d9, whose leakage of a three-state cell the first row below shows wrong, and mux4_1 and ebufn_2 started at d4148d4 and stopped when the ss corner moved to a process of its own. The records hold the runs made after them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - a held output within abstol
     - The single process first held a three-state output through the closed hold switch. At a sized point of ebufn_2 its operating point gave 0.58 pA at tt for the worst vector, where make measure's source and the deck gave 0.80 pA. Both lie within ngspice's default abstol of 1 pA, and with an abstol of 1e-18 the switch gave 0.80 pA too. The run chose that point at a tt ratio of 0.130, and make measure's 0.179 would have failed its comparison with the sizing record.
     - high
     - The output is held through the pull resistor at 1 ohm, which gives make measure's current within 0.05 %. The runs of einvn_1 and ebufn_2 were made again with the fix.
     - ``built-size-held-output`` in tests/built/size.test, which draws that point again and compares each corner's held leakage with make measure's job
     - Pass. The test fails on the code before the fix with 0.58 against 0.80 pA. Every bench of the project still runs at the default abstol, so two benches of different topology can differ by a fraction of a pA on another cell.
   * - a longer data pfet of mux2_1 over the area bound
     - The architecture's study put mux2_1 at a tt ratio of 0.27 with its data pfets at L = 0.20 um. In the second run every W and L move of the data pfets came out at 10 tracks against the bound of 9, so the loop could not take it.
     - medium
     - None yet. The width of mux2_1 leaves no room for longer data gates in its present arrangement.
     - the second run's record of mux2_1
     - Open. mux2_1 ends at 0.406 (tt) and 0.710 (ss).
   * - the fixed cost of an evaluation
     - xschem, the plan, Magic and signoff extract take about 3.4 of the 5 to 7 CPU-seconds of an evaluation of the smaller cells, so one process per corner saves them little.
     - low
     - None. The extraction is signoff's.
     - the CPU-seconds of one evaluation in the README's sizing runs
     - Open. einvn_1, mux2_1 and ebufn_2 take 5 to 7 CPU-seconds an evaluation, before and after.

Build of axtune_einvp_1, axtune_mux2i_1, axtune_mux2_2 and the block
--------------------------------------------------------------------

The three cells were drawn, sized by their first runs of make size and measured, and bus2_16 joined bus4_16 in one routed die. Results are from the work tree of the commit that merged the block, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - a two-finger output of mux2_2
     - We planned 24 output stages of two fingers per device (pfet 1.2 to 1.6 um, nfet 0.84 to 1.0 um, inner pfets 0.5 to 0.75 um). Every one took 11 tracks against the bound of 9, with 0.87 um of channel clearances, since the Euler path puts the output fingers in the middle of the row.
     - medium
     - The output is one finger of each device. A pfet of up to 1.6 um over an nfet of up to 0.7 um fits 9 tracks with inner pfets of 0.6 um.
     - the plan report of axtune_mux2_2; the scan is written in its cell.tcl
     - Pass. mux2_2 is 9 tracks at 1.5 um over 0.71 um, with leakage ratios of 0.854 (tt) and 0.842 (ss) at delay ratios of 1.086 and 1.073.
   * - the stacks of mux2i_1 held by the area bound
     - In the first run of mux2i_1, 208 of the 214 moves of its four stack groups took the cell to 9 tracks or more against the bound of 8, 2 did not route, 2 were over the delay bound and 2 leaked more.
     - medium
     - None yet. Only the select inverter was sized.
     - the first run's record of mux2i_1
     - Open. mux2i_1 ends at 0.877 (tt) and 0.895 (ss), the highest ratios of the seven cells.
   * - make size runs started together
     - An edit of a cell.tcl after make measure left build-measure out of date. Three make size runs started together each began to extract the cells again, and signoff extract refused the second and the third, which stopped before their first evaluation.
     - low
     - We run make build-measure alone before starting several sizing runs, and the README's sizing section says so. signoff extract's refusal keeps the runs from sharing a folder.
     - none of our own
     - Open as a procedure. The three runs were started again one after the other and completed.
   * - end pins where two slices abut
     - A left-end pin of bus2_16 on the met3 track of a right-end pin of bus4_16 would touch it at their common edge and join two ports.
     - high
     - The block reader refuses a left-end pin on the track of the right-end pin of the slice before it. B0 and B1 of bus2_16 take tracks 2 and 3, clear of Z on 4 and W on 1.
     - ``place-block-same-track`` and ``place-block-next-track`` in tests/place.test; signoff ``routed`` LVS on the die
     - Pass.
   * - a bit found by its instance name
     - flow/slice.tcl took each instance's bit from the prefix bit<N>_ of its name and the straps from the first and last tap column of the die. In the block the names carry the slice's name first, and the die has four tap columns.
     - high
     - Each slice is found by its rows, whose x extent it shares, and each instance's bit by the row at its origin. Each slice gets its own straps over its own tap columns and its own trunks.
     - signoff ``routed`` on the block; the slice report's branch counts
     - Pass. The routed check passes with every logic cell and the tap used.
   * - reading the routed DEF of the block
     - The routed-DEF reader found each section by a regular expression over the whole file, which took 17 s on the block, and the report 36 s.
     - low
     - The reader finds the section's ends by index. It returns the same section text on every case DEF and on both routed DEFs of bus4_16.
     - ``def-routes-*`` in tests/def.test
     - Pass. The report takes 0.15 s.


Review of the measurement tolerance
-----------------------------------

R28 and R29 of "Design review of the architecture" come from measuring the seven sized cells with the specification decks that signoff wrote, run again by hand with the kit's ngspice init, and with an independent bench. The third row was seen when a sized point was written back into a work tree whose build was newer than the evaluation. Results are from ``signoff run`` and ``make check`` in the work tree of b29a950, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R28
     - The deck of einvp_1 holds Z through a switch and solved its operating points at ngspice's default abstol of 1 pA. It read sky130_fd_sc_hd__einvp_1 at tt (A = 1, TE = 0) as 0.798 pA against 1.535 pA in make measure, so einvp_1_leak_ratio read 0.461 instead of 0.240. The leak_agreement rows hold only the axtune side of a deck, and an error the other way would pass a cell that misses.
     - high
     - Every operating point of our benches and of the decks is solved at abstol 1e-15 A (axtune/template.tcl and the [spice] options of the configuration). Each deck's post script also prints hd_leak_agreement, the kit cell's leakage in the deck over that of make measure, which a row ``<cell>_hd_leak_agreement`` holds between 0.95 and 1.05.
     - ``built-deck-kit-einvp-held`` in tests/built/decks.test, with the options of the configuration; the 14 agreement rows of signoff ``spec``; ``leak-agreement-*`` in tests/leak_agreement.test
     - Pass. The kit's einvp_1 held through the switch reads 1.535 pA with the configuration's options, against 0.7978 pA at the default tolerance and 1.535 pA in make measure. einvp_1_leak_ratio is 0.2396 at tt. The 14 agreement rows lie within 0.9996 and 1.0002 at both corners. No other figure of the seven decks moved, and no delay of the decks moved, at 1e-15 A. The characteriser's tables moved by 0.03 % at most.
   * - R29
     - With a deck-wide abstol of 1e-18 A every enable transient of einvp_1's deck failed ("trig out of interval"), and the deck, run by hand, still printed a delay ratio of 1.213 from its data arcs alone, since ``let delay = max(delay, arc_delay)`` fails quietly when ``meas`` made no vector.
     - medium
     - Each deck counts the arcs that it timed in each cell and prints its figures only when both counts are whole. signoff's spec check also voids a run in which a failed measure feeds other figures.
     - the fault ``deck_arc_unmeasured`` (signoff ``faults``, caught by ``spec:einvp_1_delay_ratio``); ``built-deck-arcs-all-timed`` and ``built-deck-arc-unmeasured`` in tests/built/decks.test, which run the deck by hand with and without the fault's patch
     - Pass. signoff ``faults`` catches ``deck_arc_unmeasured``. Run by hand, the deck with the fault's patch times 2 of its 4 arcs in axtune_einvp_1 and prints no ratio, and without it times 4 of 4 in both cells.
   * - a written-back schematic older than the build
     - size-finish copied the chosen schematic with Tcl's ``file copy``, which keeps the evaluation's modification time. Written back into a work tree whose build was newer, make found build/spice up to date and measured the old sizes.
     - medium
     - The write-back gives the schematic the present time.
     - ``size-write-back-time`` in tests/size.test, which fails with a plain ``file copy``
     - Pass.


Build of axtune_ebufn_1 and axtune_ebufn_4 with the whole bus2_16
-----------------------------------------------------------------

The drawing, sizing runs and measurement of the last two cells of the first release, and bus2_16 completed with them, found these. The figures come from the plan reports and from make measure in make update in the work tree of the commit that wrote both cells' sizes back, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 22 21

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - ebufn_4's four-finger draft over its bound
     - The draft of axtune_ebufn_4 folds its output stack into four fingers of 0.84 um (pfet) over 0.42 um (nfet) with one middle net in each row. It takes 16 tracks against the 13 of sky130_fd_sc_hd__ebufn_4, after a search of 2,000 nodes without a fit. Its ten gates a row need 4.30 um of contacts, and its width changes 1.425 um.
     - high
     - Three stacks side by side, each with middle nets of its own, which join only their two gates and need no contact or channel track. The rows then hold eight gates and a diffusion break, at 12 tracks on the starting sizes and 13 on the sized ones.
     - ``arrange-ebufn-4-four-fingers`` and ``arrange-ebufn-4-three-stacks`` in tests/arrange.test, which print both width breakdowns; the plan report of axtune_ebufn_4
     - Pass. Contacts 2.22 um, width changes 0.525, uncontacted nodes 1.08, a diffusion break 0.56, end margins 0.56, channel clearances 0.63 and rounding 0.405 um, 13 tracks.
   * - wide fingers cost channel tracks
     - The 4.08 um height allows one pfet finger of 1.62 um and one nfet finger of 1.46 um, but a poly pad keeps 0.32 um from pfet and 0.275 um from nfet diffusion. Five channel tracks run over the stack only while the widest nfet and the stack's pfet together are at most 1.655 um, and no three-stack plan with a larger sum routed. ebufn_4's slowest arc, A rising, is then 1.13 times the kit's at 1.055 um over 0.6 um.
     - medium
     - None in the generator. The plan spends the sum on the pfets, 1.20 um over 0.45 um, since the A-rising arc needs the pull-up and the AB edge that drives it.
     - the sizing record of axtune_ebufn_4, in which 32 of the 100 moves of its four stack groups did not route and 56 were over the delay bound
     - Open. ebufn_4 ends at delay ratios of 1.081 (tt) and 1.098 (ss). A channel in which a met1 trunk may pass over a wide device, with only its pads and landings kept clear, would give the stack more room. We have not drawn one.
   * - split stacks and the finger moves
     - R33 of "Design review of the architecture". ebufn_4's stacks are split into three devices a group, so a finger move puts two fingers on each stack, whose middle then needs a contact again, and the loop never tries two or four stacks.
     - low
     - None yet. The loop that counts a split group's stacks as its fingers belongs to the re-sizing of the nine cells.
     - the sizing record of axtune_ebufn_4
     - Open. All 12 finger moves of the stack groups in the run were refused by the generator.
   * - the direction sign with two sub-cells a row
     - ebufn_1 and ebufn_4 are the first library cells whose rows hold two sub-cells, the inverter of A (L) and the rest (M). With tests/faults/subcell_direction_sign.patch applied to a copy, the cells-sides tests of all nine cells still pass, since the choice of orientation keeps A left of Z.
     - low
     - None needed in the product. The catch by pin sides needs a case cell with L, M and R sub-cells in each row.
     - ``tclsh tests/all.tcl cells.test`` on a patched copy, outside CI
     - Open. The pending row of the fault stays, with this reason.
   * - a via1 notch beside a cell's pad
     - The met1 of the tech LEF's via1 (M1M2_PR, 0.32 by 0.26 um) is wider than a cell's mcon pad (0.29 by 0.23 um). flow/slice.tcl drops a via stack onto the buffer's TE_B pad in every bit of bus2_16, where the sized axtune_ebufn_4 has another TE_B pad 0.15 um away. The via's met1 came to 0.135 um from it and left a notch on each side of the trunk between them, which OpenROAD's check passed and signoff ``routed`` failed, with 160 Magic and 32 KLayout marks of met1.2.
     - high
     - flow/slice.tcl fills with met1 of the pin each gap under the met1 space between a dropped via1's met1 and another met1 box of the same pin, where the two face each other. OpenROAD gives a pin's met1 as strips and refuses, without an error, a special box whose sides are both an odd number of nm, so the first fix drew nothing. The fills of one notch are now joined across the strips, and a fill that OpenROAD refuses fails the route.
     - ``landing-*`` in tests/landing.test, with gaps 5 nm under, at and 5 nm over the space on every side, and a notch over strips in both orders; signoff ``routed`` on the block
     - Pass. signoff ``routed`` passes on the block with all nine logic cells and the tap used, in the work tree of the commit that joined the fills across the strips.


Mutants of the first draw
-------------------------

We drew mutants of the project's own code at random with the seed 20261221 and kept those that survived ``tclsh tests/all.tcl``. The draw was made on an older commit, and the lines below are those of today's code, found by the text of each line. Two lines have moved from axtune/size.tcl to axtune/evaluate.tcl since the draw. The draw is a score of the unit tests, not a gate.

Each survivor gets a unit test that fails on the mutant and passes on the product, or the reason why the mutant is equivalent. We applied each mutant to a copy of the tree and ran the test's file there with ``tclsh tests/all.tcl FILE.test``. The result column gives the line of the test output that shows the failure. No test found a bug in the product.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 26 34

   * - file and line
     - mutant
     - answer
     - covered by
     - result
   * - axtune/size.tcl 351
     - ``$ratio < 0`` to ``$ratio <= 0``
     - test
     - ``size-ratio-zero`` in tests/size.test, a leak ratio of 0 judged and one of -0.0001 refused
     - Fails on the mutant with ``errorInfo: size: the leak ratio at tt is '0.0'``.
   * - axtune/arrange.tcl 544
     - ``$down < 0`` to ``$down < 1``
     - test
     - ``arrange-share-full-down-zero`` in tests/arrange.test
     - Fails on the mutant with ``Result was: {1 2}``. Today's suite already fails on it too, in ``arrange-ebufn-4-four-fingers``, ``arrange-ebufn-4-three-stacks``, 20 tests of tests/cells.test and one of tests/draw.test.
   * - axtune/arrange.tcl 549
     - ``$down >= 0`` to ``$down > 0``
     - test
     - ``arrange-share-down-zero`` in tests/arrange.test
     - Fails on the mutant with ``Result was: {-1 0} {1 -1}``.
   * - axtune/arrange.tcl 549
     - ``$next_down < 0`` to ``$next_down < 1``
     - test
     - ``arrange-share-next-down-zero`` in tests/arrange.test
     - Fails on the mutant with ``Result was: {1 2}``.
   * - axtune/channel.tcl 549
     - ``if {$order != 0}`` to ``if {$order == 0}`` in compare_pairs
     - test
     - ``channel-vertical-pair-order`` in tests/channel.test, with unequal ranks of the upper and of the lower net in both orders
     - Fails on the mutant with ``Result was: 0 0 0 0``. Today's suite already fails on it too, in ``arrange-search-counted-once``.
   * - axtune/measure.tcl 303
     - ``[string first , $value] >= 0`` to ``> 0``
     - test
     - ``measure-csv-leading-comma`` in tests/measure.test, a worst vector that begins with a comma
     - Fails on the mutant with ``Test completed normally; Return code was: 0``, since the file is written.
   * - axtune/characterise.tcl 837
     - ``$running < $limit && ![llength $failures]`` with ``||``
     - test
     - ``characterise-jobs-limit`` in tests/characterise.test, two ``sh -c`` jobs at a limit of one, the second of which tells whether the first had ended when it started
     - Fails on the mutant with ``errorInfo: can't create directory "": no such file or directory``. The ``&&`` before ``$running`` binds first, so the mutant keeps taking jobs from the empty queue. With ``$running <= $limit`` instead, the test gives ``Result was: during``.
   * - axtune/characterise.tcl 353
     - ``$edge eq "rise"`` to ``$edge ne "rise"``
     - test
     - ``characterise-ramp-levels`` in tests/characterise.test, a source ramped in ngspice and read before, during and after its ramp
     - Fails on the mutant with ``Result was: {1.800 0.900 0.000} {0.000 0.900 1.800}``.
   * - axtune/characterise.tcl 354
     - ``[ 0 $from`` to ``[ 1 $from`` in the PWL ramp
     - test
     - ``characterise-ramp-levels`` in tests/characterise.test
     - Fails on the mutant with ``Result was: {0.000 0.000 0.000} {1.800 1.800 1.800}``.
   * - axtune/def.tcl 278
     - ``$bit < $bits`` to ``$bit <= $bits`` in the nets of the bus ports
     - test
     - ``def-block-net-names`` in tests/def.test, the names of the NETS section of the two-bit pair block
     - Fails on the mutant with ``Result was:`` a list that holds ``{A[2]}``, ``{Z[2]}``, ``{B[2]}``, ``{C[2]}`` and ``{Y[2]}`` as well.
   * - axtune/size.tcl 202
     - ``$other > $finger`` to ``$other >= $finger``
     - equivalent
     - none
     - The test ``$other == $finger`` before it in the same condition already skips an equal finger W, so the two operators differ only where the condition is never read.
   * - axtune/evaluate.tcl 41
     - ``[lindex $whole 1] + 1`` to ``- 1``
     - equivalent
     - none
     - A match ends at the closing brace of its property text. Restarting two characters earlier lets the scan see only the body's last character and that brace, and a match begins with ``C {``, which neither can start. The match is longer than two characters, so the scan still moves on. The device lists of the 12 committed schematics are the same under both.
   * - axtune/evaluate.tcl 252
     - ``-j 1`` to ``-j 2`` in signoff extract
     - test
     - ``evaluate-extract-one-core`` in tests/evaluate.test, which runs the drawing step with its tools, the generator and the plan writer replaced and reads the extraction's command line
     - Fails on the mutant with ``Result was: {signoff extract} 2``.
   * - axtune/size.tcl 537
     - ``$cpu / 60.0`` to ``$cpu / 60.1``
     - test
     - ``size-progress-cpu-minutes`` in tests/size.test, 6000 CPU seconds
     - Fails on the mutant with ``Result was:  99.83 CPU-minutes``. The older test at 90 s prints 1.50 under both.

Twelve of the 14 mutants now fail a unit test, and two are equivalent. The same mutant on the loop of the bus pins in axtune/def.tcl, line 260, was not drawn. It survived the suite until ``def-block-pin-names`` in tests/def.test, which fails on it with the pins of a third bit, ``{A[2]}`` to ``{Y[2]}``, in the result.

Mutants of the second draw
--------------------------

We drew a second set of mutants at random with the seed 20261223. The draw was made on an older commit, where the unit tests killed 17 of its 24 mutants, and the seven survivors are below. The lines are those of today's code, found by the text of each line. The line of axtune/characterise.tcl was 214 at the draw. As with the first draw, the draw is a score of the unit tests, not a gate.

We applied each mutant to a copy of the tree and ran the test's file there with ``tclsh tests/all.tcl FILE.test``, as for the first draw. Each new test passes on the product. No test found a bug in the product, and no test is a known miss.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 26 34

   * - file and line
     - mutant
     - answer
     - covered by
     - result
   * - axtune/measure.tcl 482
     - ``abs($measured / $value - 1) > $tolerance`` to ``>=``
     - test
     - ``measure-sizing-at-limit`` and ``measure-sizing-past-limit`` in tests/measure.test, a leak ratio of 0.9375 against the record's 0.75 at a tolerance of 0.25, and one of 0.9376
     - ``measure-sizing-at-limit`` fails on the mutant with ``Result was: {tt_025C_1v80 leak}``. Both ratios are binary fractions, so the miss is exactly 0.25.
   * - axtune/arrange.tcl 678
     - ``$sweep <= $items + 1`` to ``$sweep < $items + 1``
     - equivalent
     - none
     - Without a cycle that gains, a longest path uses each constraint at most once, so the positions are final after as many sweeps as there are constraints and the one more sweep that the mutant still runs changes nothing. A cycle that gains changes a position in every sweep, so both bounds end in the error. A copy of the loop gave the same positions and verdict under both bounds for 200 000 random constraint sets, 48 457 of them with such a cycle.
   * - axtune/size.tcl 964
     - ``$type eq "pfet" ? "up" : "down"`` to ``ne``
     - test
     - ``evaluate-run-cell-rows`` in tests/evaluate.test, run_cell on a tree of its own holding axtune_einvn_1, with the search and the device map replaced
     - Fails on the mutant with ``Result was: output_pull_up {pfet down} output_pull_down {nfet up}`` and the same for the enable groups. The mutant swaps the rows of all groups at once, so the row moves join the same groups, but the sizing record would name each row move by the other row.
   * - axtune/draw.tcl 250
     - ``+ $contact_half + [u li_enclose_end]`` to ``+ $contact_half - [u li_enclose_end]``
     - test
     - ``draw-einvn-licon-enclosure`` in tests/draw.test, every diffusion licon of the einvn layout inside li1 that passes both its ends by li_enclose_end
     - Fails on the mutant with ``Result was: 1 {{pdiffc at 387 649} {pdiffc at 72 697} {ndiffc at 192 59}}``, the top licons of the two pull-up straps of signal nets and of the pull-down supply strap.
   * - axtune/channel.tcl 56
     - ``![is_integer [lindex $entry 0]]`` to ``![is_integer [lindex $entry 1]]``
     - test
     - ``channel-input-14`` in tests/channel.test, a track_blocked entry ``x 2 9`` whose track alone is garbled
     - Fails on the mutant with ``Test completed normally; Return code was: 0``. We read the change as the index of the first field. Replacing the whole test with ``[lindex $entry 1]`` already fails ``channel-blocked-1``, ``channel-blocked-edge`` and ``channel-blocked-shift``.
   * - axtune/size.tcl 126
     - ``|| ![dict exists $sizes fingers]`` to ``&& ![dict exists $sizes fingers]``
     - test
     - ``size-start-no-fingers`` in tests/size.test, a start point that gives w and l but no fingers
     - Fails on the mutant with ``Result was: key "fingers" not known in dictionary``. The ``&&`` binds first, so the check passes and the start fails later without naming the group.
   * - axtune/characterise.tcl 228
     - ``lappend lines .end`` to ``lappend lines .end-1``
     - test
     - ``characterise-deck-tail`` in tests/characterise.test, the last three lines of a bench with one extra line
     - Fails on the mutant with ``Result was: {x_cell A VGND VGND VPWR VPWR Z cell} {.tran 1n 2n} .end-1``. The mutant survived because ngspice 45 takes ``.end-1`` as the last line without a warning. A small divider deck that ended in either line gave the same output.

Six of the seven survivors now fail a unit test, and one is equivalent.
