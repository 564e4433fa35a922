magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 1996 2124
rect -1298 -852 2034 2114
rect -1260 -1308 1996 -852
<< nwell >>
rect -38 408 774 854
<< pwell >>
rect 0 0 736 408
<< nmos >>
rect 108 47 140 131
rect 207 47 237 167
rect 291 47 321 167
rect 402 47 432 167
rect 622 47 652 167
<< pmoshvt >>
rect 106 621 142 769
rect 207 569 237 769
rect 402 569 432 769
rect 538 569 568 769
rect 622 569 652 769
<< ndiff >>
rect 155 131 207 167
rect 27 119 108 131
rect 27 85 39 119
rect 73 85 108 119
rect 27 47 108 85
rect 140 93 207 131
rect 140 59 151 93
rect 185 59 207 93
rect 140 47 207 59
rect 237 47 291 167
rect 321 155 402 167
rect 321 121 357 155
rect 391 121 402 155
rect 321 47 402 121
rect 432 47 622 167
rect 652 93 709 167
rect 652 59 663 93
rect 697 59 709 93
rect 652 47 709 59
<< pdiff >>
rect 27 735 106 769
rect 27 701 39 735
rect 73 701 106 735
rect 27 667 106 701
rect 27 633 39 667
rect 73 633 106 667
rect 27 621 106 633
rect 142 757 207 769
rect 142 723 153 757
rect 187 723 207 757
rect 142 689 207 723
rect 142 655 153 689
rect 187 655 207 689
rect 142 621 207 655
rect 157 569 207 621
rect 237 569 402 769
rect 432 683 538 769
rect 432 649 468 683
rect 502 649 538 683
rect 432 615 538 649
rect 432 581 468 615
rect 502 581 538 615
rect 432 569 538 581
rect 568 569 622 769
rect 652 757 709 769
rect 652 723 663 757
rect 697 723 709 757
rect 652 689 709 723
rect 652 655 663 689
rect 697 655 709 689
rect 652 569 709 655
<< ndiffc >>
rect 39 85 73 119
rect 151 59 185 93
rect 357 121 391 155
rect 663 59 697 93
<< pdiffc >>
rect 39 701 73 735
rect 39 633 73 667
rect 153 723 187 757
rect 153 655 187 689
rect 468 649 502 683
rect 468 581 502 615
rect 663 723 697 757
rect 663 655 697 689
<< poly >>
rect 106 769 142 795
rect 207 769 237 795
rect 402 769 432 795
rect 538 769 568 795
rect 622 769 652 795
rect 106 255 142 621
rect 207 255 237 569
rect 402 459 432 569
rect 390 443 444 459
rect 390 409 400 443
rect 434 409 444 443
rect 390 393 444 409
rect 279 375 333 391
rect 279 341 289 375
rect 323 341 333 375
rect 279 325 333 341
rect 97 239 151 255
rect 97 205 107 239
rect 141 205 151 239
rect 97 189 151 205
rect 195 239 249 255
rect 195 205 205 239
rect 239 205 249 239
rect 195 189 249 205
rect 108 131 140 189
rect 207 167 237 189
rect 291 167 321 325
rect 402 167 432 393
rect 538 391 568 569
rect 622 527 652 569
rect 610 511 664 527
rect 610 477 620 511
rect 654 477 664 511
rect 610 461 664 477
rect 526 375 580 391
rect 526 341 536 375
rect 570 341 580 375
rect 526 325 580 341
rect 622 167 652 461
rect 108 21 140 47
rect 207 21 237 47
rect 291 21 321 47
rect 402 21 432 47
rect 622 21 652 47
<< polycont >>
rect 400 409 434 443
rect 289 341 323 375
rect 107 205 141 239
rect 205 205 239 239
rect 620 477 654 511
rect 536 341 570 375
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 736 833
rect 153 757 187 799
rect 39 735 73 751
rect 39 667 73 701
rect 153 689 187 723
rect 663 757 697 799
rect 153 639 187 655
rect 468 683 502 699
rect 39 511 73 633
rect 39 119 73 477
rect 468 615 502 649
rect 663 689 697 723
rect 663 639 697 655
rect 397 443 434 459
rect 397 409 400 443
rect 397 393 434 409
rect 289 375 339 391
rect 289 325 339 341
rect 468 255 502 581
rect 620 511 654 527
rect 620 461 654 477
rect 536 375 570 391
rect 536 325 570 341
rect 107 239 141 255
rect 107 189 141 205
rect 205 239 247 255
rect 468 239 523 255
rect 205 189 247 205
rect 357 155 391 205
rect 468 205 489 239
rect 468 189 523 205
rect 39 69 73 85
rect 151 93 185 109
rect 357 105 391 121
rect 151 17 185 59
rect 663 93 697 109
rect 663 17 697 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 39 477 73 511
rect 305 341 323 375
rect 323 341 339 375
rect 620 477 654 511
rect 536 341 570 375
rect 107 205 141 239
rect 213 205 239 239
rect 239 205 247 239
rect 357 205 391 239
rect 489 205 523 239
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 833 736 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 736 833
rect 0 768 736 799
rect 27 511 85 517
rect 27 477 39 511
rect 73 508 85 511
rect 608 511 666 517
rect 608 508 620 511
rect 73 480 620 508
rect 73 477 85 480
rect 27 471 85 477
rect 608 477 620 480
rect 654 477 666 511
rect 608 471 666 477
rect 293 375 351 381
rect 293 341 305 375
rect 339 372 351 375
rect 524 375 582 381
rect 524 372 536 375
rect 339 344 536 372
rect 339 341 351 344
rect 293 335 351 341
rect 524 341 536 344
rect 570 341 582 375
rect 524 335 582 341
rect 95 239 153 245
rect 95 205 107 239
rect 141 236 153 239
rect 201 239 259 245
rect 201 236 213 239
rect 141 208 213 236
rect 141 205 153 208
rect 95 199 153 205
rect 201 205 213 208
rect 247 205 259 239
rect 201 199 259 205
rect 345 239 403 245
rect 345 205 357 239
rect 391 236 403 239
rect 477 239 535 245
rect 477 236 489 239
rect 391 208 489 236
rect 391 205 403 208
rect 345 199 403 205
rect 477 205 489 208
rect 523 205 535 239
rect 477 199 535 205
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali 397 393 431 459 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 305 375 339 391 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 213 239 247 255 0 FreeSans 1 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 1 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 351 17 385 51 0 FreeSans 1 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 351 799 385 833 0 FreeSans 1 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 768 736 864 0 FreeSans 1 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 489 239 523 255 0 FreeSans 1 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 816
string GENERATOR axtune draw step from cells/axtune_mux2i_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 736 816
string MASKHINTS_NSDM 0 -38 736 408
string MASKHINTS_PSDM 0 408 736 854
<< end >>
