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
rect 88 47 120 131
rect 317 47 347 131
rect 437 47 469 145
rect 523 47 553 145
<< pmoshvt >>
rect 84 633 124 769
rect 296 637 368 769
rect 433 569 473 769
rect 522 569 554 769
<< ndiff >>
rect 362 131 437 145
rect 27 93 88 131
rect 27 59 39 93
rect 73 59 88 93
rect 27 47 88 59
rect 120 119 201 131
rect 120 85 155 119
rect 189 85 201 119
rect 120 47 201 85
rect 255 119 317 131
rect 255 85 267 119
rect 301 85 317 119
rect 255 47 317 85
rect 347 93 437 131
rect 347 59 358 93
rect 392 59 437 93
rect 347 47 437 59
rect 469 47 523 145
rect 553 133 635 145
rect 553 99 589 133
rect 623 99 635 133
rect 553 47 635 99
<< pdiff >>
rect 27 747 84 769
rect 27 713 39 747
rect 73 713 84 747
rect 27 679 84 713
rect 27 645 39 679
rect 73 645 84 679
rect 27 633 84 645
rect 124 757 181 769
rect 124 723 135 757
rect 169 723 181 757
rect 124 689 181 723
rect 124 655 135 689
rect 169 655 181 689
rect 124 633 181 655
rect 235 683 296 769
rect 235 649 247 683
rect 281 649 296 683
rect 235 637 296 649
rect 368 757 433 769
rect 368 723 379 757
rect 413 723 433 757
rect 368 637 433 723
rect 383 569 433 637
rect 473 569 522 769
rect 554 683 611 769
rect 554 649 565 683
rect 599 649 611 683
rect 554 615 611 649
rect 554 581 565 615
rect 599 581 611 615
rect 554 569 611 581
<< ndiffc >>
rect 39 59 73 93
rect 155 85 189 119
rect 267 85 301 119
rect 358 59 392 93
rect 589 99 623 133
<< pdiffc >>
rect 39 713 73 747
rect 39 645 73 679
rect 135 723 169 757
rect 135 655 169 689
rect 247 649 281 683
rect 379 723 413 757
rect 565 649 599 683
rect 565 581 599 615
<< poly >>
rect 84 769 124 795
rect 296 769 368 795
rect 433 769 473 795
rect 522 769 554 795
rect 84 233 124 633
rect 296 489 368 637
rect 433 505 473 569
rect 296 455 315 489
rect 349 455 368 489
rect 296 439 368 455
rect 426 489 480 505
rect 426 455 436 489
rect 470 455 480 489
rect 426 439 480 455
rect 77 217 131 233
rect 77 183 87 217
rect 121 183 131 217
rect 77 167 131 183
rect 88 131 120 167
rect 317 131 347 439
rect 522 369 554 569
rect 511 353 565 369
rect 511 319 521 353
rect 555 319 565 353
rect 511 303 565 319
rect 426 217 480 233
rect 426 183 436 217
rect 470 183 480 217
rect 426 167 480 183
rect 437 145 469 167
rect 523 145 553 303
rect 88 21 120 47
rect 317 21 347 47
rect 437 21 469 47
rect 523 21 553 47
<< polycont >>
rect 315 455 349 489
rect 436 455 470 489
rect 87 183 121 217
rect 521 319 555 353
rect 436 183 470 217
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
rect 39 747 73 763
rect 39 679 73 713
rect 39 353 73 645
rect 135 757 169 799
rect 135 689 169 723
rect 379 757 413 799
rect 379 707 413 723
rect 135 639 169 655
rect 247 683 281 699
rect 29 217 121 233
rect 29 183 87 217
rect 29 167 121 183
rect 155 119 189 319
rect 247 233 281 649
rect 565 683 599 699
rect 565 615 599 649
rect 565 505 599 581
rect 315 489 470 505
rect 349 455 436 489
rect 315 439 470 455
rect 565 439 623 505
rect 521 353 555 369
rect 521 303 555 319
rect 247 217 301 233
rect 281 183 301 217
rect 247 167 301 183
rect 436 217 470 233
rect 436 167 470 183
rect 39 93 73 109
rect 155 69 189 85
rect 267 119 301 167
rect 589 133 623 439
rect 267 69 301 85
rect 358 93 392 109
rect 39 17 73 59
rect 589 83 623 99
rect 358 17 392 59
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
rect 39 319 73 353
rect 155 319 189 353
rect 521 319 555 353
rect 247 183 281 217
rect 436 183 470 217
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
rect 27 353 85 359
rect 27 319 39 353
rect 73 350 85 353
rect 143 353 201 359
rect 143 350 155 353
rect 73 322 155 350
rect 73 319 85 322
rect 27 313 85 319
rect 143 319 155 322
rect 189 350 201 353
rect 509 353 567 359
rect 509 350 521 353
rect 189 322 521 350
rect 189 319 201 322
rect 143 313 201 319
rect 509 319 521 322
rect 555 319 567 353
rect 509 313 567 319
rect 235 217 293 223
rect 235 183 247 217
rect 281 214 293 217
rect 424 217 482 223
rect 424 214 436 217
rect 281 186 436 214
rect 281 183 293 186
rect 235 177 293 183
rect 424 183 436 186
rect 470 183 482 217
rect 424 177 482 183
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
flabel locali 29 167 63 233 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 397 439 431 505 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 351 17 385 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 351 799 385 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 736 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 581 439 615 505 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 816
string GENERATOR axtune draw step from cells/axtune_ebufn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 736 816
string MASKHINTS_NSDM 0 -38 736 408
string MASKHINTS_PSDM 0 408 736 854
<< end >>
