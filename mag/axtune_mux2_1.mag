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
rect 200 47 230 131
rect 284 47 314 131
rect 370 47 400 131
rect 592 47 622 131
rect 687 47 721 143
<< pmoshvt >>
rect 104 619 144 769
rect 200 619 230 769
rect 368 619 402 769
rect 504 619 538 769
rect 592 619 622 769
rect 684 619 724 769
<< ndiff >>
rect 637 131 687 143
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 200 131
rect 139 59 150 93
rect 184 59 200 93
rect 139 47 200 59
rect 230 47 284 131
rect 314 119 370 131
rect 314 85 325 119
rect 359 85 370 119
rect 314 47 370 85
rect 400 47 592 131
rect 622 93 687 131
rect 622 59 633 93
rect 667 59 687 93
rect 622 47 687 59
rect 721 131 801 143
rect 721 97 755 131
rect 789 97 801 131
rect 721 47 801 97
<< pdiff >>
rect 27 733 104 769
rect 27 699 39 733
rect 73 699 104 733
rect 27 665 104 699
rect 27 631 39 665
rect 73 631 104 665
rect 27 619 104 631
rect 144 757 200 769
rect 144 723 155 757
rect 189 723 200 757
rect 144 689 200 723
rect 144 655 155 689
rect 189 655 200 689
rect 144 619 200 655
rect 230 619 368 769
rect 402 733 504 769
rect 402 699 436 733
rect 470 699 504 733
rect 402 665 504 699
rect 402 631 436 665
rect 470 631 504 665
rect 402 619 504 631
rect 538 619 592 769
rect 622 757 684 769
rect 622 723 633 757
rect 667 723 684 757
rect 622 689 684 723
rect 622 655 633 689
rect 667 655 684 689
rect 622 619 684 655
rect 724 733 781 769
rect 724 699 735 733
rect 769 699 781 733
rect 724 665 781 699
rect 724 631 735 665
rect 769 631 781 665
rect 724 619 781 631
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 325 85 359 119
rect 633 59 667 93
rect 755 97 789 131
<< pdiffc >>
rect 39 699 73 733
rect 39 631 73 665
rect 155 723 189 757
rect 155 655 189 689
rect 436 699 470 733
rect 436 631 470 665
rect 633 723 667 757
rect 633 655 667 689
rect 735 699 769 733
rect 735 631 769 665
<< poly >>
rect 104 769 144 795
rect 200 769 230 795
rect 368 769 402 795
rect 504 769 538 795
rect 592 769 622 795
rect 684 769 724 795
rect 104 231 144 619
rect 200 231 230 619
rect 368 503 402 619
rect 358 487 412 503
rect 358 453 368 487
rect 402 453 412 487
rect 358 437 412 453
rect 272 351 326 367
rect 272 317 282 351
rect 316 317 326 351
rect 272 301 326 317
rect 97 215 242 231
rect 97 181 107 215
rect 141 181 198 215
rect 232 181 242 215
rect 97 165 242 181
rect 109 131 139 165
rect 200 131 230 165
rect 284 131 314 301
rect 370 131 400 437
rect 504 367 538 619
rect 592 571 622 619
rect 580 555 634 571
rect 580 521 590 555
rect 624 521 634 555
rect 580 505 634 521
rect 494 351 548 367
rect 494 317 504 351
rect 538 317 548 351
rect 494 301 548 317
rect 592 131 622 505
rect 684 231 724 619
rect 677 215 731 231
rect 677 181 687 215
rect 721 181 731 215
rect 677 165 731 181
rect 687 143 721 165
rect 109 21 139 47
rect 200 21 230 47
rect 284 21 314 47
rect 370 21 400 47
rect 592 21 622 47
rect 687 21 721 47
<< polycont >>
rect 368 453 402 487
rect 282 317 316 351
rect 107 181 141 215
rect 198 181 232 215
rect 590 521 624 555
rect 504 317 538 351
rect 687 181 721 215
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
rect 155 757 189 799
rect 39 733 73 749
rect 39 665 73 699
rect 633 757 667 799
rect 155 689 189 723
rect 155 639 189 655
rect 436 733 470 749
rect 436 665 470 699
rect 39 555 73 631
rect 39 119 73 521
rect 633 689 667 723
rect 633 639 667 655
rect 735 733 769 749
rect 735 665 769 699
rect 213 487 247 503
rect 213 437 247 453
rect 368 487 402 503
rect 368 437 402 453
rect 282 351 339 367
rect 282 301 339 317
rect 107 215 232 231
rect 436 215 470 631
rect 735 571 769 631
rect 590 555 624 571
rect 590 505 624 521
rect 735 505 799 571
rect 504 351 538 367
rect 504 301 538 317
rect 141 181 198 215
rect 107 165 232 181
rect 687 215 721 231
rect 325 119 359 181
rect 687 165 721 181
rect 39 69 73 85
rect 150 93 184 109
rect 755 131 789 505
rect 325 69 359 85
rect 633 93 667 109
rect 150 17 184 59
rect 755 81 789 97
rect 633 17 667 59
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
rect 39 521 73 555
rect 213 453 247 487
rect 368 453 402 487
rect 305 317 316 351
rect 316 317 339 351
rect 590 521 624 555
rect 504 317 538 351
rect 325 181 359 215
rect 436 181 470 215
rect 687 181 721 215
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
rect 27 555 85 561
rect 27 521 39 555
rect 73 552 85 555
rect 578 555 636 561
rect 578 552 590 555
rect 73 524 590 552
rect 73 521 85 524
rect 27 515 85 521
rect 578 521 590 524
rect 624 521 636 555
rect 578 515 636 521
rect 201 487 259 493
rect 201 453 213 487
rect 247 484 259 487
rect 356 487 414 493
rect 356 484 368 487
rect 247 456 368 484
rect 247 453 259 456
rect 201 447 259 453
rect 356 453 368 456
rect 402 453 414 487
rect 356 447 414 453
rect 293 351 351 357
rect 293 317 305 351
rect 339 348 351 351
rect 492 351 550 357
rect 492 348 504 351
rect 339 320 504 348
rect 339 317 351 320
rect 293 311 351 317
rect 492 317 504 320
rect 538 317 550 351
rect 492 311 550 317
rect 313 215 371 221
rect 313 181 325 215
rect 359 212 371 215
rect 424 215 482 221
rect 424 212 436 215
rect 359 184 436 212
rect 359 181 371 184
rect 313 175 371 181
rect 424 181 436 184
rect 470 212 482 215
rect 675 215 733 221
rect 675 212 687 215
rect 470 184 687 212
rect 470 181 482 184
rect 424 175 482 181
rect 675 181 687 184
rect 721 181 733 215
rect 675 175 733 181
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
flabel locali 213 487 247 503 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 305 351 339 367 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 121 165 155 231 0 FreeSans 1 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 765 505 799 571 0 FreeSans 1 0 0 0 X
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
