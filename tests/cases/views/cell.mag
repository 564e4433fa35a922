magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 408 866 854
<< viali >>
rect 29 799 63 833
rect 121 -17 155 17
<< metal1 >>
rect 0 -48 828 48
<< end >>
