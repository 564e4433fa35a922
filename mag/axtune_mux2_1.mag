magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 2088 2124
rect -1298 -852 2126 2114
rect -1260 -1308 2088 -852
<< nwell >>
rect -38 408 866 854
<< pwell >>
rect 0 0 828 408
<< nmos >>
rect 109 47 139 131
rect 195 47 225 131
rect 279 47 309 131
rect 390 47 420 131
rect 585 47 615 131
rect 680 47 710 147
<< pmoshvt >>
rect 109 685 139 769
rect 195 685 225 769
rect 390 685 420 769
rect 501 685 531 769
rect 585 685 615 769
rect 680 619 710 769
<< ndiff >>
rect 630 131 680 147
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 195 131
rect 139 59 150 93
rect 184 59 195 93
rect 139 47 195 59
rect 225 47 279 131
rect 309 119 390 131
rect 309 85 345 119
rect 379 85 390 119
rect 309 47 390 85
rect 420 47 585 131
rect 615 93 680 131
rect 615 59 626 93
rect 660 59 680 93
rect 615 47 680 59
rect 710 135 792 147
rect 710 101 746 135
rect 780 101 792 135
rect 710 47 792 101
<< pdiff >>
rect 27 731 109 769
rect 27 697 39 731
rect 73 697 109 731
rect 27 685 109 697
rect 139 757 195 769
rect 139 723 150 757
rect 184 723 195 757
rect 139 685 195 723
rect 225 685 390 769
rect 420 731 501 769
rect 420 697 456 731
rect 490 697 501 731
rect 420 685 501 697
rect 531 685 585 769
rect 615 757 680 769
rect 615 723 626 757
rect 660 723 680 757
rect 615 685 680 723
rect 630 619 680 685
rect 710 733 767 769
rect 710 699 721 733
rect 755 699 767 733
rect 710 665 767 699
rect 710 631 721 665
rect 755 631 767 665
rect 710 619 767 631
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 345 85 379 119
rect 626 59 660 93
rect 746 101 780 135
<< pdiffc >>
rect 39 697 73 731
rect 150 723 184 757
rect 456 697 490 731
rect 626 723 660 757
rect 721 699 755 733
rect 721 631 755 665
<< poly >>
rect 109 769 139 795
rect 195 769 225 795
rect 390 769 420 795
rect 501 769 531 795
rect 585 769 615 795
rect 680 769 710 795
rect 109 371 139 685
rect 195 371 225 685
rect 390 575 420 685
rect 378 559 432 575
rect 378 525 388 559
rect 422 525 432 559
rect 378 509 432 525
rect 97 355 237 371
rect 97 321 107 355
rect 141 321 193 355
rect 227 321 237 355
rect 97 305 237 321
rect 109 131 139 305
rect 195 131 225 305
rect 267 219 321 235
rect 267 185 277 219
rect 311 185 321 219
rect 267 169 321 185
rect 279 131 309 169
rect 390 131 420 509
rect 501 235 531 685
rect 585 507 615 685
rect 573 491 627 507
rect 573 457 583 491
rect 617 457 627 491
rect 573 441 627 457
rect 489 219 543 235
rect 489 185 499 219
rect 533 185 543 219
rect 489 169 543 185
rect 585 131 615 441
rect 680 371 710 619
rect 668 355 722 371
rect 668 321 678 355
rect 712 321 722 355
rect 668 305 722 321
rect 680 147 710 305
rect 109 21 139 47
rect 195 21 225 47
rect 279 21 309 47
rect 390 21 420 47
rect 585 21 615 47
rect 680 21 710 47
<< polycont >>
rect 388 525 422 559
rect 107 321 141 355
rect 193 321 227 355
rect 277 185 311 219
rect 583 457 617 491
rect 499 185 533 219
rect 678 321 712 355
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 150 757 184 799
rect 39 731 73 747
rect 626 757 660 799
rect 150 707 184 723
rect 456 731 490 747
rect 39 491 73 697
rect 626 707 660 723
rect 721 733 755 749
rect 213 559 247 575
rect 213 509 247 525
rect 388 559 422 575
rect 388 509 422 525
rect 39 119 73 457
rect 107 355 227 371
rect 456 355 490 697
rect 721 665 755 699
rect 721 507 755 631
rect 583 491 617 507
rect 583 441 617 457
rect 721 441 799 507
rect 141 321 193 355
rect 107 305 227 321
rect 678 355 712 371
rect 213 219 311 235
rect 247 185 277 219
rect 213 169 311 185
rect 345 119 379 321
rect 678 305 712 321
rect 499 219 533 235
rect 499 169 533 185
rect 39 69 73 85
rect 150 93 184 109
rect 746 135 780 441
rect 345 69 379 85
rect 626 93 660 109
rect 150 17 184 59
rect 746 85 780 101
rect 626 17 660 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 213 525 247 559
rect 388 525 422 559
rect 39 457 73 491
rect 583 457 617 491
rect 345 321 379 355
rect 456 321 490 355
rect 678 321 712 355
rect 213 185 247 219
rect 499 185 533 219
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 833 828 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 0 768 828 799
rect 201 559 259 565
rect 201 525 213 559
rect 247 556 259 559
rect 376 559 434 565
rect 376 556 388 559
rect 247 528 388 556
rect 247 525 259 528
rect 201 519 259 525
rect 376 525 388 528
rect 422 525 434 559
rect 376 519 434 525
rect 27 491 85 497
rect 27 457 39 491
rect 73 488 85 491
rect 571 491 629 497
rect 571 488 583 491
rect 73 460 583 488
rect 73 457 85 460
rect 27 451 85 457
rect 571 457 583 460
rect 617 457 629 491
rect 571 451 629 457
rect 333 355 391 361
rect 333 321 345 355
rect 379 352 391 355
rect 444 355 502 361
rect 444 352 456 355
rect 379 324 456 352
rect 379 321 391 324
rect 333 315 391 321
rect 444 321 456 324
rect 490 352 502 355
rect 666 355 724 361
rect 666 352 678 355
rect 490 324 678 352
rect 490 321 502 324
rect 444 315 502 321
rect 666 321 678 324
rect 712 321 724 355
rect 666 315 724 321
rect 201 219 259 225
rect 201 185 213 219
rect 247 216 259 219
rect 487 219 545 225
rect 487 216 499 219
rect 247 188 499 216
rect 247 185 259 188
rect 201 179 259 185
rect 487 185 499 188
rect 533 185 545 219
rect 487 179 545 185
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 213 559 247 575 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 213 219 247 235 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 121 305 155 371 0 FreeSans 1 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 765 441 799 507 0 FreeSans 1 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 816
string GENERATOR axtune draw step from cells/axtune_mux2_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 828 816
string MASKHINTS_NSDM 0 -38 828 408
string MASKHINTS_PSDM 0 408 828 854
<< end >>
