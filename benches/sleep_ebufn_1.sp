* axtune_ebufn_1 against sky130_fd_sc_hd__ebufn_1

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
vlogic_a logic_a 0 pwl(0 0 1 0)
vlogic_te_b logic_te_b 0 pwl(0 0 1 0)
ea a 0 logic_a 0 {vdd}
ete_b te_b 0 logic_te_b 0 {vdd}

* CELLS
* VPB is on the cell's VPWR source and VNB on its VGND source.
xaxtune a te_b gnd_axtune gnd_axtune pwr_axtune pwr_axtune z_axtune axtune_ebufn_1
xhd a te_b gnd_hd gnd_hd pwr_hd pwr_hd z_hd sky130_fd_sc_hd__ebufn_1

* LOADS
* 10 fF for each unit of drive strength.
cload_axtune z_axtune 0 10f
cload_hd z_hd 0 10f

* HOLD
* While the release control is high, a switch ties each output to the hold
* source. The switch is 1 ohm when closed, which moves Z by picovolts at
* leakage currents, and 1 Tohm when open.
vlogic_hold logic_hold 0 pwl(0 0 1 0)
ehold hold 0 logic_hold 0 {vdd}
vrelease release 0 pwl(0 0 1 0)
shold_axtune z_axtune hold release 0 hold_switch
shold_hd z_hd hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* SUPPLY FOR THE CONTROL SECTION
.csparam supply = {vdd}

.control
* RESULTS
* Vectors made before the first analysis live in the constant plot, which
* every later plot sees, so they keep their values from run to run.
let leak = 0
let hd_leak = 0
let held = 0
let hd_held = 0
let worst_vector = -1
let hd_worst_vector = -1
let delay = 0
let hd_delay = 0
let timed = 0
let hd_timed = 0

* EDGES
* Straight ramps of 100 ps from 20 % to 80 %, starting at 0.1 ns. An enable
* arc lets the output go at 50 ps. Each transient's largest step is a
* thousandth of its length.
let half = supply / 2
let edge_start = 100p
let edge_end = edge_start + 100p / 0.6

* LEAKAGE
* Only the vectors with the driver off count, with Z held at 0 and at 1, and
* the larger of the two counts. A vector leaks the larger of the current
* drawn from VPWR and VPB and the current returned through VGND and VNB. Its
* index is A TE_B read as a binary number.
alter @vrelease[pwl] = [ 0 1 1 1 ]
alter @vlogic_te_b[pwl] = [ 0 1 1 1 ]
foreach a 0 1
  alter @vlogic_a[pwl] = [ 0 $a 1 $a ]
  let held = 0
  let hd_held = 0
  foreach z 0 1
    alter @vlogic_hold[pwl] = [ 0 $z 1 $z ]
    op
    let held = max(held, max(-i(vpwr_axtune), i(vgnd_axtune)))
    let hd_held = max(hd_held, max(-i(vpwr_hd), i(vgnd_hd)))
  end
  let index = 2 * $a + 1
  if held gt leak
    let leak = held
    let worst_vector = index
  end
  if hd_held gt hd_leak
    let hd_leak = hd_held
    let hd_worst_vector = index
  end
end

* DELAY
* The data arc moves A with the driver on, once rising and once falling. An
* enable arc starts with Z held at the rail that it leaves, and TE_B falls.
* The disable arcs are not timed. Each edge has a transient of its own that
* starts from the operating point, as in the characteriser. An edge that
* follows another by a few nanoseconds meets inner nodes that have not yet
* settled to their leakage levels, and it ran about 1 % faster.

* A TO Z, WITH TE_B AT 0
alter @vrelease[pwl] = [ 0 0 1 0 ]
alter @vlogic_te_b[pwl] = [ 0 0 1 0 ]
foreach before 0 1
  let after = 1 - $before
  alter @vlogic_a[pwl] = [ 0 $before $&edge_start $before $&edge_end $&after ]
  tran 1p 3n 0 3p
  meas tran arc_delay trig v(a) val=$&half cross=1 targ v(z_axtune) val=$&half cross=1
  meas tran hd_arc_delay trig v(a) val=$&half cross=1 targ v(z_hd) val=$&half cross=1
  let delay = max(delay, arc_delay)
  let hd_delay = max(hd_delay, hd_arc_delay)
  let timed = timed + length(arc_delay)
  let hd_timed = hd_timed + length(hd_arc_delay)
end

* TE_B TO Z, FALLING, FOR BOTH LEVELS OF A
* Z ends at A, so it is held at !A until the release.
alter @vrelease[pwl] = [ 0 1 50p 1 60p 0 ]
alter @vlogic_te_b[pwl] = [ 0 1 $&edge_start 1 $&edge_end 0 ]
foreach a 0 1
  alter @vlogic_a[pwl] = [ 0 $a 1 $a ]
  let opposite = 1 - $a
  alter @vlogic_hold[pwl] = [ 0 $&opposite 1 $&opposite ]
  tran 1p 3n 0 3p
  meas tran arc_delay trig v(te_b) val=$&half cross=1 targ v(z_axtune) val=$&half cross=1
  meas tran hd_arc_delay trig v(te_b) val=$&half cross=1 targ v(z_hd) val=$&half cross=1
  let delay = max(delay, arc_delay)
  let hd_delay = max(hd_delay, hd_arc_delay)
  let timed = timed + length(arc_delay)
  let hd_timed = hd_timed + length(hd_arc_delay)
end

* FIGURES
* A meas that fails makes no vector, and the let that reads it fails without
* stopping the deck, so its arc would drop out of the maximum. The figures
* are printed only when all 4 arcs were timed in both cells.
if timed eq 4
  if hd_timed eq 4
    let leak_ratio = leak / hd_leak
    let delay_ratio = delay / hd_delay
    print leak hd_leak leak_ratio worst_vector hd_worst_vector
    print delay hd_delay delay_ratio
  end
end
echo "arcs timed: $&timed of 4 in axtune_ebufn_1, $&hd_timed of 4 in sky130_fd_sc_hd__ebufn_1"
.endc
.end
