Design review cases
===================

Cases from the second review of the plan that held, with what we changed.

Tap implants
------------

The template gave every cell the same mask hints, PSDM above the well edge and NSDM below it. On the tap cell that puts PSDM over the n-well tap and NSDM over the substrate tap, so neither tap is a dependable tie. LVS does not see it, because Magic extracts the painted tap types.

We swapped the tap's hints. NSDM covers the n-well tap and PSDM the substrate tap, and each stops one implant spacing (0.38 um) short of the well edge, where the opposite hints of the neighbouring logic cells meet it corner to corner. The fault ``tap_implant_hints`` plants the old hints, and signoff's ``drc`` fails on the tap.

Inputs on pass-gate channels
----------------------------

A multiplexer whose data inputs drive transmission-gate channels leaks from one data input into another through an off device. That current flows in neither supply sum of the leakage definition, so a bench with ideal input sources misses it, and the input ramp drives the channel without the driver's resistance.

The deck ``benches/cases/pass_gate_input_leak.sp`` (two transmission gates of W = 0.42 um and L = 0.25 um into an inverter, S = 0, A0 = 0, A1 = VDD) gave these currents with the kit's HSPICE compatibility mode:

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

At ss the uncounted current is 0.90 of the figure. Without the compatibility mode the same deck gives 5.93 pA out of A1.

The netlist check now refuses a schematic in which a logic input reaches a source or drain, so every input drives gates only. The fault ``input_on_channel`` disables that check, and the netlist tests fail.
