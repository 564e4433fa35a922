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
rect 204 47 234 177
rect 288 47 318 177
<< pmoshvt >>
rect 109 685 139 769
rect 204 569 234 769
rect 288 569 318 769
<< ndiff >>
rect 154 131 204 177
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 204 131
rect 139 59 150 93
rect 184 59 204 93
rect 139 47 204 59
rect 234 47 288 177
rect 318 165 400 177
rect 318 131 354 165
rect 388 131 400 165
rect 318 47 400 131
<< pdiff >>
rect 27 731 109 769
rect 27 697 39 731
rect 73 697 109 731
rect 27 685 109 697
rect 139 757 204 769
rect 139 723 150 757
rect 184 723 204 757
rect 139 685 204 723
rect 154 569 204 685
rect 234 569 288 769
rect 318 683 375 769
rect 318 649 329 683
rect 363 649 375 683
rect 318 615 375 649
rect 318 581 329 615
rect 363 581 375 615
rect 318 569 375 581
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 354 131 388 165
<< pdiffc >>
rect 39 697 73 731
rect 150 723 184 757
rect 329 649 363 683
rect 329 581 363 615
<< poly >>
rect 109 769 139 795
rect 204 769 234 795
rect 288 769 318 795
rect 109 401 139 685
rect 204 537 234 569
rect 192 521 246 537
rect 192 487 202 521
rect 236 487 246 521
rect 192 471 246 487
rect 97 385 151 401
rect 97 351 107 385
rect 141 351 151 385
rect 97 335 151 351
rect 109 131 139 335
rect 204 177 234 471
rect 288 401 318 569
rect 276 385 330 401
rect 276 351 286 385
rect 320 351 330 385
rect 276 335 330 351
rect 276 249 330 265
rect 276 215 286 249
rect 320 215 330 249
rect 276 199 330 215
rect 288 177 318 199
rect 109 21 139 47
rect 204 21 234 47
rect 288 21 318 47
<< polycont >>
rect 202 487 236 521
rect 107 351 141 385
rect 286 351 320 385
rect 286 215 320 249
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 150 757 184 799
rect 39 731 73 747
rect 150 707 184 723
rect 39 249 73 697
rect 329 683 363 699
rect 329 615 363 649
rect 329 537 363 581
rect 202 521 247 537
rect 236 487 247 521
rect 202 471 247 487
rect 305 471 388 537
rect 107 385 155 401
rect 107 335 155 351
rect 286 385 320 401
rect 286 335 320 351
rect 39 119 73 215
rect 286 249 320 265
rect 286 199 320 215
rect 354 165 388 471
rect 354 115 388 131
rect 39 69 73 85
rect 150 93 184 109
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
rect 121 351 141 385
rect 141 351 155 385
rect 286 351 320 385
rect 39 215 73 249
rect 286 215 320 249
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
rect 109 385 167 391
rect 109 351 121 385
rect 155 382 167 385
rect 274 385 332 391
rect 274 382 286 385
rect 155 354 286 382
rect 155 351 167 354
rect 109 345 167 351
rect 274 351 286 354
rect 320 351 332 385
rect 274 345 332 351
rect 27 249 85 255
rect 27 215 39 249
rect 73 246 85 249
rect 274 249 332 255
rect 274 246 286 249
rect 73 218 286 246
rect 73 215 85 218
rect 27 209 85 215
rect 274 215 286 218
rect 320 215 332 249
rect 274 209 332 215
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 213 471 247 537 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 121 385 155 401 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 460 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 213 17 247 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 213 799 247 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 460 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 305 471 339 537 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR axtune draw step from cells/axtune_einvn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 460 816
string MASKHINTS_NSDM 0 0 460 408
string MASKHINTS_PSDM 0 408 460 816
<< end >>
