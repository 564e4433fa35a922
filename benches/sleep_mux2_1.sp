* axtune_mux2_1 against sky130_fd_sc_hd__mux2_1

* SUPPLIES
* Each cell has its own VPWR and VGND sources, so that its currents are read
* apart.
vpwr_axtune pwr_axtune 0 {vdd}
vgnd_axtune gnd_axtune 0 0
vpwr_hd pwr_hd 0 {vdd}
vgnd_hd gnd_hd 0 0

* INPUTS
* The control section sets each input in logic levels, 0 and 1, and an E
* source scales the level to the supply. Both cells share the inputs.
vlogic_a0 logic_a0 0 pwl(0 0 1 0)
vlogic_a1 logic_a1 0 pwl(0 0 1 0)
vlogic_s logic_s 0 pwl(0 0 1 0)
ea0 a0 0 logic_a0 0 {vdd}
ea1 a1 0 logic_a1 0 {vdd}
es s 0 logic_s 0 {vdd}

* CELLS
* VPB is on the cell's VPWR source and VNB on its VGND source.
xaxtune a0 a1 s gnd_axtune gnd_axtune pwr_axtune pwr_axtune x_axtune axtune_mux2_1
xhd a0 a1 s gnd_hd gnd_hd pwr_hd pwr_hd x_hd sky130_fd_sc_hd__mux2_1

* LOADS
* 10 fF for each unit of drive strength.
cload_axtune x_axtune 0 10f
cload_hd x_hd 0 10f

* SUPPLY FOR THE CONTROL SECTION
.csparam supply = {vdd}

.control
* RESULTS
* Vectors made before the first analysis live in the constant plot, which
* every later plot sees, so they keep their values from run to run.
let leak = 0
let hd_leak = 0
let worst_vector = -1
let hd_worst_vector = -1
let delay = 0
let hd_delay = 0
let timed = 0
let hd_timed = 0

* EDGES
* Straight ramps of 100 ps from 20 % to 80 %, starting at 0.1 ns. Each
* transient's largest step is a thousandth of its length.
let half = supply / 2
let edge_start = 100p
let edge_end = edge_start + 100p / 0.6

* LEAKAGE
* A vector leaks the larger of the current drawn from VPWR and VPB and the
* current returned through VGND and VNB. Its index is A0 A1 S read as a
* binary number.
foreach a0 0 1
  foreach a1 0 1
    foreach s 0 1
      alter @vlogic_a0[pwl] = [ 0 $a0 1 $a0 ]
      alter @vlogic_a1[pwl] = [ 0 $a1 1 $a1 ]
      alter @vlogic_s[pwl] = [ 0 $s 1 $s ]
      op
      let index = 4 * $a0 + 2 * $a1 + $s
      let current = max(-i(vpwr_axtune), i(vgnd_axtune))
      let hd_current = max(-i(vpwr_hd), i(vgnd_hd))
      if current gt leak
        let leak = current
        let worst_vector = index
      end
      if hd_current gt hd_leak
        let hd_leak = hd_current
        let hd_worst_vector = index
      end
    end
  end
end

* DELAY
* Each arc moves one input, in every side state for which X follows it, once
* rising and once falling. Each edge has a transient of its own that starts
* from the operating point, as in the characteriser. An edge that follows
* another by a few nanoseconds meets inner nodes that have not yet settled
* to their leakage levels, and it ran about 1 % faster.

* A0 TO X, WITH S AT 0
set pin = a0
alter @vlogic_s[pwl] = [ 0 0 1 0 ]
foreach a1 0 1
  alter @vlogic_a1[pwl] = [ 0 $a1 1 $a1 ]
  foreach before 0 1
    let after = 1 - $before
    alter @vlogic_{$pin}[pwl] = [ 0 $before $&edge_start $before $&edge_end $&after ]
    tran 1p 3n 0 3p
    meas tran arc_delay trig v($pin) val=$&half cross=1 targ v(x_axtune) val=$&half cross=1
    meas tran hd_arc_delay trig v($pin) val=$&half cross=1 targ v(x_hd) val=$&half cross=1
    let delay = max(delay, arc_delay)
    let hd_delay = max(hd_delay, hd_arc_delay)
    let timed = timed + length(arc_delay)
    let hd_timed = hd_timed + length(hd_arc_delay)
  end
end

* A1 TO X, WITH S AT 1
set pin = a1
alter @vlogic_s[pwl] = [ 0 1 1 1 ]
foreach a0 0 1
  alter @vlogic_a0[pwl] = [ 0 $a0 1 $a0 ]
  foreach before 0 1
    let after = 1 - $before
    alter @vlogic_{$pin}[pwl] = [ 0 $before $&edge_start $before $&edge_end $&after ]
    tran 1p 3n 0 3p
    meas tran arc_delay trig v($pin) val=$&half cross=1 targ v(x_axtune) val=$&half cross=1
    meas tran hd_arc_delay trig v($pin) val=$&half cross=1 targ v(x_hd) val=$&half cross=1
    let delay = max(delay, arc_delay)
    let hd_delay = max(hd_delay, hd_arc_delay)
    let timed = timed + length(arc_delay)
    let hd_timed = hd_timed + length(hd_arc_delay)
  end
end

* S TO X, WITH A0 AND A1 APART
set pin = s
foreach a0 0 1
  let a1_level = 1 - $a0
  alter @vlogic_a0[pwl] = [ 0 $a0 1 $a0 ]
  alter @vlogic_a1[pwl] = [ 0 $&a1_level 1 $&a1_level ]
  foreach before 0 1
    let after = 1 - $before
    alter @vlogic_{$pin}[pwl] = [ 0 $before $&edge_start $before $&edge_end $&after ]
    tran 1p 3n 0 3p
    meas tran arc_delay trig v($pin) val=$&half cross=1 targ v(x_axtune) val=$&half cross=1
    meas tran hd_arc_delay trig v($pin) val=$&half cross=1 targ v(x_hd) val=$&half cross=1
    let delay = max(delay, arc_delay)
    let hd_delay = max(hd_delay, hd_arc_delay)
    let timed = timed + length(arc_delay)
    let hd_timed = hd_timed + length(hd_arc_delay)
  end
end

* FIGURES
* A meas that fails makes no vector, and the let that reads it fails without
* stopping the deck, so its arc would drop out of the maximum. The figures
* are printed only when all 12 arcs were timed in both cells.
if timed eq 12
  if hd_timed eq 12
    let leak_ratio = leak / hd_leak
    let delay_ratio = delay / hd_delay
    print leak hd_leak leak_ratio worst_vector hd_worst_vector
    print delay hd_delay delay_ratio
  end
end
echo "arcs timed: $&timed of 12 in axtune_mux2_1, $&hd_timed of 12 in sky130_fd_sc_hd__mux2_1"
.endc
.end
