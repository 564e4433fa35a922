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
rect 687 47 721 189
<< pmoshvt >>
rect 104 649 144 769
rect 200 649 230 769
rect 368 649 402 769
rect 504 649 538 769
rect 592 649 622 769
rect 689 469 719 769
<< ndiff >>
rect 637 131 687 189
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
rect 721 177 801 189
rect 721 143 755 177
rect 789 143 801 177
rect 721 109 801 143
rect 721 75 755 109
rect 789 75 801 109
rect 721 47 801 75
<< pdiff >>
rect 27 695 104 769
rect 27 661 39 695
rect 73 661 104 695
rect 27 649 104 661
rect 144 757 200 769
rect 144 723 155 757
rect 189 723 200 757
rect 144 649 200 723
rect 230 649 368 769
rect 402 695 504 769
rect 402 661 436 695
rect 470 661 504 695
rect 402 649 504 661
rect 538 649 592 769
rect 622 757 689 769
rect 622 723 633 757
rect 667 723 689 757
rect 622 649 689 723
rect 637 469 689 649
rect 719 719 776 769
rect 719 685 730 719
rect 764 685 776 719
rect 719 651 776 685
rect 719 617 730 651
rect 764 617 776 651
rect 719 583 776 617
rect 719 549 730 583
rect 764 549 776 583
rect 719 515 776 549
rect 719 481 730 515
rect 764 481 776 515
rect 719 469 776 481
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 325 85 359 119
rect 633 59 667 93
rect 755 143 789 177
rect 755 75 789 109
<< pdiffc >>
rect 39 661 73 695
rect 155 723 189 757
rect 436 661 470 695
rect 633 723 667 757
rect 730 685 764 719
rect 730 617 764 651
rect 730 549 764 583
rect 730 481 764 515
<< poly >>
rect 104 769 144 795
rect 200 769 230 795
rect 368 769 402 795
rect 504 769 538 795
rect 592 769 622 795
rect 689 769 719 795
rect 104 277 144 649
rect 200 277 230 649
rect 272 601 326 617
rect 272 567 282 601
rect 316 567 326 601
rect 272 551 326 567
rect 97 261 242 277
rect 97 227 107 261
rect 141 227 198 261
rect 232 227 242 261
rect 97 211 242 227
rect 109 131 139 211
rect 200 131 230 211
rect 284 131 314 551
rect 368 481 402 649
rect 504 617 538 649
rect 494 601 548 617
rect 494 567 504 601
rect 538 567 548 601
rect 494 551 548 567
rect 358 465 412 481
rect 358 431 368 465
rect 402 431 412 465
rect 358 415 412 431
rect 370 131 400 415
rect 592 413 622 649
rect 580 397 634 413
rect 580 363 590 397
rect 624 363 634 397
rect 580 347 634 363
rect 592 131 622 347
rect 689 277 719 469
rect 677 261 731 277
rect 677 227 687 261
rect 721 227 731 261
rect 677 211 731 227
rect 687 189 721 211
rect 109 21 139 47
rect 200 21 230 47
rect 284 21 314 47
rect 370 21 400 47
rect 592 21 622 47
rect 687 21 721 47
<< polycont >>
rect 282 567 316 601
rect 107 227 141 261
rect 198 227 232 261
rect 504 567 538 601
rect 368 431 402 465
rect 590 363 624 397
rect 687 227 721 261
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
rect 39 695 73 711
rect 155 707 189 723
rect 633 757 667 799
rect 39 397 73 661
rect 436 695 470 711
rect 633 707 667 723
rect 730 719 764 735
rect 282 601 339 617
rect 282 551 339 567
rect 213 465 247 481
rect 213 415 247 431
rect 368 465 402 481
rect 368 415 402 431
rect 39 119 73 363
rect 107 261 232 277
rect 436 261 470 661
rect 730 651 764 685
rect 504 601 538 617
rect 504 551 538 567
rect 730 583 764 617
rect 730 515 764 549
rect 730 413 764 481
rect 590 397 624 413
rect 590 347 624 363
rect 730 347 799 413
rect 141 227 198 261
rect 107 211 232 227
rect 687 261 721 277
rect 325 119 359 227
rect 687 211 721 227
rect 39 69 73 85
rect 150 93 184 109
rect 755 177 789 347
rect 755 109 789 143
rect 325 69 359 85
rect 633 93 667 109
rect 150 17 184 59
rect 755 59 789 75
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
rect 305 567 316 601
rect 316 567 339 601
rect 213 431 247 465
rect 368 431 402 465
rect 39 363 73 397
rect 504 567 538 601
rect 590 363 624 397
rect 325 227 359 261
rect 436 227 470 261
rect 687 227 721 261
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
rect 293 601 351 607
rect 293 567 305 601
rect 339 598 351 601
rect 492 601 550 607
rect 492 598 504 601
rect 339 570 504 598
rect 339 567 351 570
rect 293 561 351 567
rect 492 567 504 570
rect 538 567 550 601
rect 492 561 550 567
rect 201 465 259 471
rect 201 431 213 465
rect 247 462 259 465
rect 356 465 414 471
rect 356 462 368 465
rect 247 434 368 462
rect 247 431 259 434
rect 201 425 259 431
rect 356 431 368 434
rect 402 431 414 465
rect 356 425 414 431
rect 27 397 85 403
rect 27 363 39 397
rect 73 394 85 397
rect 578 397 636 403
rect 578 394 590 397
rect 73 366 590 394
rect 73 363 85 366
rect 27 357 85 363
rect 578 363 590 366
rect 624 363 636 397
rect 578 357 636 363
rect 313 261 371 267
rect 313 227 325 261
rect 359 258 371 261
rect 424 261 482 267
rect 424 258 436 261
rect 359 230 436 258
rect 359 227 371 230
rect 313 221 371 227
rect 424 227 436 230
rect 470 258 482 261
rect 675 261 733 267
rect 675 258 687 261
rect 470 230 687 258
rect 470 227 482 230
rect 424 221 482 227
rect 675 227 687 230
rect 721 227 733 261
rect 675 221 733 227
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
flabel locali 213 465 247 481 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 305 601 339 617 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 121 211 155 277 0 FreeSans 1 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 765 347 799 413 0 FreeSans 1 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 816
string GENERATOR axtune draw step from cells/axtune_mux2_2, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 828 816
string MASKHINTS_NSDM 0 -38 828 408
string MASKHINTS_PSDM 0 408 828 854
<< end >>
