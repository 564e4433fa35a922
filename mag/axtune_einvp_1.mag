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
rect 107 47 141 131
rect 210 47 240 143
rect 297 47 327 143
<< pmoshvt >>
rect 106 683 142 769
rect 207 559 243 769
rect 294 559 330 769
<< ndiff >>
rect 156 131 210 143
rect 27 119 107 131
rect 27 85 39 119
rect 73 85 107 119
rect 27 47 107 85
rect 141 93 210 131
rect 141 59 152 93
rect 186 59 210 93
rect 141 47 210 59
rect 240 47 297 143
rect 327 131 409 143
rect 327 97 363 131
rect 397 97 409 131
rect 327 47 409 97
<< pdiff >>
rect 27 729 106 769
rect 27 695 39 729
rect 73 695 106 729
rect 27 683 106 695
rect 142 757 207 769
rect 142 723 153 757
rect 187 723 207 757
rect 142 683 207 723
rect 157 559 207 683
rect 243 559 294 769
rect 330 741 387 769
rect 330 707 341 741
rect 375 707 387 741
rect 330 673 387 707
rect 330 639 341 673
rect 375 639 387 673
rect 330 605 387 639
rect 330 571 341 605
rect 375 571 387 605
rect 330 559 387 571
<< ndiffc >>
rect 39 85 73 119
rect 152 59 186 93
rect 363 97 397 131
<< pdiffc >>
rect 39 695 73 729
rect 153 723 187 757
rect 341 707 375 741
rect 341 639 375 673
rect 341 571 375 605
<< poly >>
rect 106 769 142 795
rect 207 769 243 795
rect 294 769 330 795
rect 106 231 142 683
rect 207 503 243 559
rect 198 487 252 503
rect 198 453 208 487
rect 242 453 252 487
rect 198 437 252 453
rect 97 215 151 231
rect 97 181 107 215
rect 141 181 151 215
rect 97 165 151 181
rect 107 131 141 165
rect 210 143 240 437
rect 294 367 330 559
rect 285 351 339 367
rect 285 317 295 351
rect 329 317 339 351
rect 285 301 339 317
rect 285 215 339 231
rect 285 181 295 215
rect 329 181 339 215
rect 285 165 339 181
rect 297 143 327 165
rect 107 21 141 47
rect 210 21 240 47
rect 297 21 327 47
<< polycont >>
rect 208 453 242 487
rect 107 181 141 215
rect 295 317 329 351
rect 295 181 329 215
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 153 757 187 799
rect 39 729 73 745
rect 153 707 187 723
rect 341 741 375 757
rect 39 351 73 695
rect 341 673 375 707
rect 341 605 375 639
rect 341 503 375 571
rect 208 487 247 503
rect 242 453 247 487
rect 208 437 247 453
rect 341 437 431 503
rect 39 119 73 317
rect 295 351 329 367
rect 295 301 329 317
rect 107 215 155 231
rect 107 165 155 181
rect 295 215 329 231
rect 295 165 329 181
rect 363 131 397 437
rect 39 69 73 85
rect 152 93 186 109
rect 363 81 397 97
rect 152 17 186 59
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
rect 39 317 73 351
rect 295 317 329 351
rect 121 181 141 215
rect 141 181 155 215
rect 295 181 329 215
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
rect 27 351 85 357
rect 27 317 39 351
rect 73 348 85 351
rect 283 351 341 357
rect 283 348 295 351
rect 73 320 295 348
rect 73 317 85 320
rect 27 311 85 317
rect 283 317 295 320
rect 329 317 341 351
rect 283 311 341 317
rect 109 215 167 221
rect 109 181 121 215
rect 155 212 167 215
rect 283 215 341 221
rect 283 212 295 215
rect 155 184 295 212
rect 155 181 167 184
rect 109 175 167 181
rect 283 181 295 184
rect 329 181 341 215
rect 283 175 341 181
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 213 437 247 503 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 121 215 155 231 0 FreeSans 1 0 0 0 TE
port 2 nsew signal input
flabel metal1 0 -48 460 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 213 17 247 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 213 799 247 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 460 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 397 437 431 503 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR axtune draw step from cells/axtune_einvp_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 460 816
string MASKHINTS_NSDM 0 -38 460 408
string MASKHINTS_PSDM 0 408 460 854
<< end >>
