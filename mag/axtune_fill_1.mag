magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 1352 2124
rect -1298 -852 1390 2114
rect -1260 -1308 1352 -852
<< nwell >>
rect -38 408 130 854
<< pwell >>
rect 0 0 92 408
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 799 63 833
rect 29 -17 63 17
<< metal1 >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 1 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 768 92 864 0 FreeSans 1 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 816
string GENERATOR axtune draw step from cells/axtune_fill_1, do not edit
string LEFclass CORE SPACER
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 92 816
string MASKHINTS_NSDM 0 -38 92 408
string MASKHINTS_PSDM 0 408 92 854
<< end >>
