* axtune_einvn_1, one point of the TE_B disable arc from Z at 1
* Models and the extracted cell come from the test that runs this deck.
vpwr VPWR 0 1.8
vgnd VGND 0 0
va A 0 0
vte TE_B 0 pwl(0 0 0.2n 0 0.45n 1.8)
x1 A TE_B VGND VGND VPWR VPWR Z axtune_einvn_1
cload Z 0 6f
rpull Z 0 100k
.control
tran 1p 3n
meas tran z_start find v(Z) at=0.19n
let target = z_start - 0.18
meas tran disable trig v(TE_B) val=0.9 rise=1 targ v(Z) val=$&target fall=1
echo "disable = $&disable"
.endc
.end
