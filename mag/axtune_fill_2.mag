magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 1444 2124
rect -1298 -852 1482 2114
rect -1260 -1308 1444 -852
<< nwell >>
rect -38 408 222 854
<< pwell >>
rect 0 0 184 408
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 833 184 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 184 833
rect 0 768 184 799
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< labels >>
flabel metal1 0 -48 184 48 0 FreeSans 1 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 768 184 864 0 FreeSans 1 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 816
string GENERATOR axtune draw step from cells/axtune_fill_2, do not edit
string LEFclass CORE SPACER
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 184 816
string MASKHINTS_NSDM 0 -38 184 408
string MASKHINTS_PSDM 0 408 184 854
<< end >>
