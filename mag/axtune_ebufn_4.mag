magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 2456 2124
rect -1298 -852 2494 2114
rect -1260 -1308 2456 -852
<< nwell >>
rect -38 408 1234 854
<< pwell >>
rect 0 0 1196 408
<< nmos >>
rect 86 47 116 137
rect 311 47 341 137
rect 416 47 446 137
rect 500 47 530 137
rect 636 47 666 137
rect 806 47 836 137
rect 892 47 922 137
rect 976 47 1006 137
<< pmoshvt >>
rect 84 545 118 769
rect 301 569 351 769
rect 416 529 446 769
rect 500 529 530 769
rect 636 529 666 769
rect 720 529 750 769
rect 806 529 836 769
rect 976 529 1006 769
<< ndiff >>
rect 27 93 86 137
rect 27 59 39 93
rect 73 59 86 93
rect 27 47 86 59
rect 116 125 198 137
rect 116 91 152 125
rect 186 91 198 125
rect 116 47 198 91
rect 252 125 311 137
rect 252 91 264 125
rect 298 91 311 125
rect 252 47 311 91
rect 341 93 416 137
rect 341 59 352 93
rect 386 59 416 93
rect 341 47 416 59
rect 446 47 500 137
rect 530 125 636 137
rect 530 91 566 125
rect 600 91 636 125
rect 530 47 636 91
rect 666 47 806 137
rect 836 93 892 137
rect 836 59 847 93
rect 881 59 892 93
rect 836 47 892 59
rect 922 47 976 137
rect 1006 125 1088 137
rect 1006 91 1042 125
rect 1076 91 1088 125
rect 1006 47 1088 91
<< pdiff >>
rect 27 757 84 769
rect 27 723 39 757
rect 73 723 84 757
rect 27 689 84 723
rect 27 655 39 689
rect 73 655 84 689
rect 27 621 84 655
rect 27 587 39 621
rect 73 587 84 621
rect 27 545 84 587
rect 118 727 175 769
rect 118 693 129 727
rect 163 693 175 727
rect 118 659 175 693
rect 118 625 129 659
rect 163 625 175 659
rect 118 591 175 625
rect 118 557 129 591
rect 163 557 175 591
rect 229 683 301 769
rect 229 649 241 683
rect 275 649 301 683
rect 229 615 301 649
rect 229 581 241 615
rect 275 581 301 615
rect 229 569 301 581
rect 351 757 416 769
rect 351 723 362 757
rect 396 723 416 757
rect 351 689 416 723
rect 351 655 362 689
rect 396 655 416 689
rect 351 569 416 655
rect 118 545 175 557
rect 366 529 416 569
rect 446 529 500 769
rect 530 711 636 769
rect 530 677 566 711
rect 600 677 636 711
rect 530 643 636 677
rect 530 609 566 643
rect 600 609 636 643
rect 530 575 636 609
rect 530 541 566 575
rect 600 541 636 575
rect 530 529 636 541
rect 666 529 720 769
rect 750 757 806 769
rect 750 723 761 757
rect 795 723 806 757
rect 750 689 806 723
rect 750 655 761 689
rect 795 655 806 689
rect 750 621 806 655
rect 750 587 761 621
rect 795 587 806 621
rect 750 529 806 587
rect 836 529 976 769
rect 1006 711 1088 769
rect 1006 677 1042 711
rect 1076 677 1088 711
rect 1006 643 1088 677
rect 1006 609 1042 643
rect 1076 609 1088 643
rect 1006 575 1088 609
rect 1006 541 1042 575
rect 1076 541 1088 575
rect 1006 529 1088 541
<< ndiffc >>
rect 39 59 73 93
rect 152 91 186 125
rect 264 91 298 125
rect 352 59 386 93
rect 566 91 600 125
rect 847 59 881 93
rect 1042 91 1076 125
<< pdiffc >>
rect 39 723 73 757
rect 39 655 73 689
rect 39 587 73 621
rect 129 693 163 727
rect 129 625 163 659
rect 129 557 163 591
rect 241 649 275 683
rect 241 581 275 615
rect 362 723 396 757
rect 362 655 396 689
rect 566 677 600 711
rect 566 609 600 643
rect 566 541 600 575
rect 761 723 795 757
rect 761 655 795 689
rect 761 587 795 621
rect 1042 677 1076 711
rect 1042 609 1076 643
rect 1042 541 1076 575
<< poly >>
rect 84 769 118 795
rect 301 769 351 795
rect 416 769 446 795
rect 500 769 530 795
rect 636 769 666 795
rect 720 769 750 795
rect 806 769 836 795
rect 976 769 1006 795
rect 84 361 118 545
rect 301 361 351 569
rect 416 361 446 529
rect 500 497 530 529
rect 636 497 666 529
rect 488 481 542 497
rect 488 447 498 481
rect 532 447 542 481
rect 488 431 542 447
rect 624 481 678 497
rect 624 447 634 481
rect 668 447 678 481
rect 624 431 678 447
rect 74 345 128 361
rect 74 311 84 345
rect 118 311 128 345
rect 74 295 128 311
rect 299 345 353 361
rect 299 311 309 345
rect 343 311 353 345
rect 299 295 353 311
rect 404 345 458 361
rect 404 311 414 345
rect 448 311 458 345
rect 404 295 458 311
rect 86 137 116 295
rect 311 137 341 295
rect 404 209 458 225
rect 404 175 414 209
rect 448 175 458 209
rect 404 159 458 175
rect 416 137 446 159
rect 500 137 530 431
rect 636 137 666 431
rect 720 361 750 529
rect 806 361 836 529
rect 976 497 1006 529
rect 964 481 1018 497
rect 964 447 974 481
rect 1008 447 1018 481
rect 964 431 1018 447
rect 708 345 848 361
rect 708 311 718 345
rect 752 311 804 345
rect 838 311 848 345
rect 708 295 848 311
rect 794 209 934 225
rect 794 175 804 209
rect 838 175 890 209
rect 924 175 934 209
rect 794 159 934 175
rect 806 137 836 159
rect 892 137 922 159
rect 976 137 1006 431
rect 86 21 116 47
rect 311 21 341 47
rect 416 21 446 47
rect 500 21 530 47
rect 636 21 666 47
rect 806 21 836 47
rect 892 21 922 47
rect 976 21 1006 47
<< polycont >>
rect 498 447 532 481
rect 634 447 668 481
rect 84 311 118 345
rect 309 311 343 345
rect 414 311 448 345
rect 414 175 448 209
rect 974 447 1008 481
rect 718 311 752 345
rect 804 311 838 345
rect 804 175 838 209
rect 890 175 924 209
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
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 39 757 73 799
rect 362 757 396 799
rect 39 689 73 723
rect 39 621 73 655
rect 39 571 73 587
rect 129 727 163 743
rect 761 757 795 799
rect 129 659 163 693
rect 129 591 163 625
rect 129 497 163 557
rect 241 683 275 699
rect 241 615 275 649
rect 362 689 396 723
rect 362 639 396 655
rect 566 711 600 727
rect 566 643 600 677
rect 129 481 186 497
rect 163 447 186 481
rect 129 431 186 447
rect 29 345 118 361
rect 29 311 84 345
rect 29 295 118 311
rect 152 125 186 431
rect 241 225 275 581
rect 566 575 600 609
rect 761 689 795 723
rect 761 621 795 655
rect 761 571 795 587
rect 1042 711 1076 727
rect 1042 643 1076 677
rect 1042 575 1076 609
rect 498 481 532 497
rect 498 431 532 447
rect 309 345 343 361
rect 309 295 343 311
rect 397 345 448 361
rect 397 295 448 311
rect 566 277 600 541
rect 634 481 668 497
rect 634 431 668 447
rect 974 481 1008 497
rect 974 431 1008 447
rect 718 345 752 361
rect 718 295 752 311
rect 804 345 838 361
rect 804 295 838 311
rect 1042 293 1076 541
rect 241 209 298 225
rect 275 175 298 209
rect 241 159 298 175
rect 414 209 448 225
rect 414 159 448 175
rect 39 93 73 109
rect 152 75 186 91
rect 264 125 298 159
rect 566 125 600 243
rect 1041 277 1076 293
rect 1075 243 1076 277
rect 1041 227 1076 243
rect 804 209 838 225
rect 804 159 838 175
rect 890 209 924 225
rect 890 159 924 175
rect 264 75 298 91
rect 352 93 386 109
rect 39 17 73 59
rect 1042 125 1076 227
rect 566 75 600 91
rect 847 93 881 109
rect 352 17 386 59
rect 1042 75 1076 91
rect 847 17 881 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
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
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 129 447 163 481
rect 498 447 532 481
rect 309 311 343 345
rect 397 311 414 345
rect 414 311 431 345
rect 634 447 668 481
rect 974 447 1008 481
rect 718 311 752 345
rect 804 311 838 345
rect 566 243 600 277
rect 241 175 275 209
rect 414 175 448 209
rect 1041 243 1075 277
rect 804 175 838 209
rect 890 175 924 209
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
<< metal1 >>
rect 0 833 1196 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 768 1196 799
rect 117 481 175 487
rect 117 447 129 481
rect 163 478 175 481
rect 486 481 544 487
rect 486 478 498 481
rect 163 450 498 478
rect 163 447 175 450
rect 117 441 175 447
rect 486 447 498 450
rect 532 478 544 481
rect 622 481 680 487
rect 622 478 634 481
rect 532 450 634 478
rect 532 447 544 450
rect 486 441 544 447
rect 622 447 634 450
rect 668 478 680 481
rect 962 481 1020 487
rect 962 478 974 481
rect 668 450 974 478
rect 668 447 680 450
rect 622 441 680 447
rect 962 447 974 450
rect 1008 447 1020 481
rect 962 441 1020 447
rect 297 345 355 351
rect 297 311 309 345
rect 343 342 355 345
rect 385 345 443 351
rect 385 342 397 345
rect 343 314 397 342
rect 343 311 355 314
rect 297 305 355 311
rect 385 311 397 314
rect 431 342 443 345
rect 706 345 764 351
rect 706 342 718 345
rect 431 314 718 342
rect 431 311 443 314
rect 385 305 443 311
rect 706 311 718 314
rect 752 342 764 345
rect 792 345 850 351
rect 792 342 804 345
rect 752 314 804 342
rect 752 311 764 314
rect 706 305 764 311
rect 792 311 804 314
rect 838 311 850 345
rect 792 305 850 311
rect 554 277 612 283
rect 554 243 566 277
rect 600 274 612 277
rect 1029 277 1087 283
rect 1029 274 1041 277
rect 600 246 1041 274
rect 600 243 612 246
rect 554 237 612 243
rect 1029 243 1041 246
rect 1075 243 1087 277
rect 1029 237 1087 243
rect 229 209 287 215
rect 229 175 241 209
rect 275 206 287 209
rect 402 209 460 215
rect 402 206 414 209
rect 275 178 414 206
rect 275 175 287 178
rect 229 169 287 175
rect 402 175 414 178
rect 448 206 460 209
rect 792 209 850 215
rect 792 206 804 209
rect 448 178 804 206
rect 448 175 460 178
rect 402 169 460 175
rect 792 175 804 178
rect 838 206 850 209
rect 878 209 936 215
rect 878 206 890 209
rect 838 178 890 206
rect 838 175 850 178
rect 792 169 850 175
rect 878 175 890 178
rect 924 175 936 209
rect 878 169 936 175
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel locali 29 295 63 361 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 397 345 431 361 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 1196 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 581 17 615 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 581 799 615 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 1196 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 1041 277 1075 293 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 816
string GENERATOR axtune draw step from cells/axtune_ebufn_4, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 1196 816
string MASKHINTS_NSDM 0 -38 1196 408
string MASKHINTS_PSDM 0 408 1196 854
<< end >>
