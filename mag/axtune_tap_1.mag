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
<< psubdiff >>
rect 29 130 63 163
rect 29 63 63 96
<< nsubdiff >>
rect 29 720 63 753
rect 29 653 63 686
<< psubdiffcont >>
rect 29 96 63 130
<< nsubdiffcont >>
rect 29 686 63 720
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
rect 29 720 63 799
rect 29 670 63 686
rect 29 130 63 146
rect 29 17 63 96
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
string GENERATOR axtune draw step from cells/axtune_tap_1, do not edit
string LEFclass CORE WELLTAP
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 92 816
string MASKHINTS_NSDM 0 484 92 778 0 -38 92 38
string MASKHINTS_PSDM 0 778 92 854 0 38 92 332
<< end >>
