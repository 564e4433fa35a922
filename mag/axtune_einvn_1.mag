magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 1720 2124
rect -1298 -852 1758 2114
rect -1260 -1308 1720 -852
<< nwell >>
rect -38 408 498 854
<< pwell >>
rect 0 0 460 408
<< nmos >>
rect 109 47 139 131
rect 225 47 255 145
rect 309 47 339 145
<< pmoshvt >>
rect 88 609 160 769
rect 225 573 255 769
rect 309 573 339 769
<< ndiff >>
rect 154 131 225 145
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 225 131
rect 139 59 150 93
rect 184 59 225 93
rect 139 47 225 59
rect 255 47 309 145
rect 339 133 421 145
rect 339 99 375 133
rect 409 99 421 133
rect 339 47 421 99
<< pdiff >>
rect 27 723 88 769
rect 27 689 39 723
rect 73 689 88 723
rect 27 655 88 689
rect 27 621 39 655
rect 73 621 88 655
rect 27 609 88 621
rect 160 757 225 769
rect 160 723 171 757
rect 205 723 225 757
rect 160 689 225 723
rect 160 655 171 689
rect 205 655 225 689
rect 160 609 225 655
rect 175 573 225 609
rect 255 573 309 769
rect 339 687 396 769
rect 339 653 350 687
rect 384 653 396 687
rect 339 619 396 653
rect 339 585 350 619
rect 384 585 396 619
rect 339 573 396 585
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 375 99 409 133
<< pdiffc >>
rect 39 689 73 723
rect 39 621 73 655
rect 171 723 205 757
rect 171 655 205 689
rect 350 653 384 687
rect 350 585 384 619
<< poly >>
rect 88 769 160 795
rect 225 769 255 795
rect 309 769 339 795
rect 88 353 160 609
rect 225 505 255 573
rect 213 489 267 505
rect 213 455 223 489
rect 257 455 267 489
rect 213 439 267 455
rect 88 319 107 353
rect 141 319 160 353
rect 88 303 160 319
rect 109 131 139 303
rect 225 145 255 439
rect 309 369 339 573
rect 297 353 351 369
rect 297 319 307 353
rect 341 319 351 353
rect 297 303 351 319
rect 297 217 351 233
rect 297 183 307 217
rect 341 183 351 217
rect 297 167 351 183
rect 309 145 339 167
rect 109 21 139 47
rect 225 21 255 47
rect 309 21 339 47
<< polycont >>
rect 223 455 257 489
rect 107 319 141 353
rect 307 319 341 353
rect 307 183 341 217
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 171 757 205 799
rect 39 723 73 739
rect 39 655 73 689
rect 171 689 205 723
rect 171 639 205 655
rect 350 687 384 703
rect 39 217 73 621
rect 350 619 384 653
rect 350 505 384 585
rect 213 489 257 505
rect 213 455 223 489
rect 213 439 257 455
rect 350 439 431 505
rect 107 353 141 369
rect 107 303 141 319
rect 305 353 341 369
rect 305 303 341 319
rect 39 119 73 183
rect 307 217 341 233
rect 307 167 341 183
rect 375 133 409 439
rect 39 69 73 85
rect 150 93 184 109
rect 375 83 409 99
rect 150 17 184 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 107 319 141 353
rect 305 319 307 353
rect 307 319 339 353
rect 39 183 73 217
rect 307 183 341 217
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 833 460 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 0 768 460 799
rect 95 353 153 359
rect 95 319 107 353
rect 141 350 153 353
rect 293 353 351 359
rect 293 350 305 353
rect 141 322 305 350
rect 141 319 153 322
rect 95 313 153 319
rect 293 319 305 322
rect 339 319 351 353
rect 293 313 351 319
rect 27 217 85 223
rect 27 183 39 217
rect 73 214 85 217
rect 295 217 353 223
rect 295 214 307 217
rect 73 186 307 214
rect 73 183 85 186
rect 27 177 85 183
rect 295 183 307 186
rect 341 183 353 217
rect 295 177 353 183
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 213 439 247 505 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 305 353 339 369 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 460 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 213 17 247 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 213 799 247 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 460 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 397 439 431 505 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR axtune draw step from cells/axtune_einvn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 460 816
string MASKHINTS_NSDM 0 -38 460 408
string MASKHINTS_PSDM 0 408 460 854
<< end >>
