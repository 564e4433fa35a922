magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 2272 2124
rect -1298 -852 2310 2114
rect -1260 -1308 2272 -852
<< nwell >>
rect -38 408 1050 854
<< pwell >>
rect 0 0 1012 408
<< nmos >>
rect 109 47 139 131
rect 195 47 225 131
rect 467 47 497 131
rect 603 47 633 131
rect 714 47 744 131
rect 800 47 830 131
<< pmoshvt >>
rect 109 601 139 769
rect 195 601 225 769
rect 331 601 361 769
rect 467 601 497 769
rect 714 601 744 769
rect 800 601 830 769
<< ndiff >>
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 195 131
rect 139 59 150 93
rect 184 59 195 93
rect 139 47 195 59
rect 225 119 467 131
rect 225 85 236 119
rect 270 85 467 119
rect 225 47 467 85
rect 497 119 603 131
rect 497 85 533 119
rect 567 85 603 119
rect 497 47 603 85
rect 633 119 714 131
rect 633 85 669 119
rect 703 85 714 119
rect 633 47 714 85
rect 744 93 800 131
rect 744 59 755 93
rect 789 59 800 93
rect 744 47 800 59
rect 830 119 912 131
rect 830 85 866 119
rect 900 85 912 119
rect 830 47 912 85
<< pdiff >>
rect 27 715 109 769
rect 27 681 39 715
rect 73 681 109 715
rect 27 647 109 681
rect 27 613 39 647
rect 73 613 109 647
rect 27 601 109 613
rect 139 757 195 769
rect 139 723 150 757
rect 184 723 195 757
rect 139 689 195 723
rect 139 655 150 689
rect 184 655 195 689
rect 139 601 195 655
rect 225 715 331 769
rect 225 681 261 715
rect 295 681 331 715
rect 225 647 331 681
rect 225 613 261 647
rect 295 613 331 647
rect 225 601 331 613
rect 361 715 467 769
rect 361 681 397 715
rect 431 681 467 715
rect 361 647 467 681
rect 361 613 397 647
rect 431 613 467 647
rect 361 601 467 613
rect 497 715 714 769
rect 497 681 533 715
rect 567 681 714 715
rect 497 647 714 681
rect 497 613 533 647
rect 567 613 714 647
rect 497 601 714 613
rect 744 757 800 769
rect 744 723 755 757
rect 789 723 800 757
rect 744 689 800 723
rect 744 655 755 689
rect 789 655 800 689
rect 744 601 800 655
rect 830 715 912 769
rect 830 681 866 715
rect 900 681 912 715
rect 830 647 912 681
rect 830 613 866 647
rect 900 613 912 647
rect 830 601 912 613
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 236 85 270 119
rect 533 85 567 119
rect 669 85 703 119
rect 755 59 789 93
rect 866 85 900 119
<< pdiffc >>
rect 39 681 73 715
rect 39 613 73 647
rect 150 723 184 757
rect 150 655 184 689
rect 261 681 295 715
rect 261 613 295 647
rect 397 681 431 715
rect 397 613 431 647
rect 533 681 567 715
rect 533 613 567 647
rect 755 723 789 757
rect 755 655 789 689
rect 866 681 900 715
rect 866 613 900 647
<< poly >>
rect 109 769 139 795
rect 195 769 225 795
rect 331 769 361 795
rect 467 769 497 795
rect 714 769 744 795
rect 800 769 830 795
rect 109 423 139 601
rect 195 559 225 601
rect 183 543 237 559
rect 183 509 193 543
rect 227 509 237 543
rect 183 493 237 509
rect 97 407 151 423
rect 97 373 107 407
rect 141 373 151 407
rect 97 357 151 373
rect 109 131 139 357
rect 195 131 225 493
rect 331 355 361 601
rect 467 355 497 601
rect 714 559 744 601
rect 702 543 756 559
rect 702 509 712 543
rect 746 509 756 543
rect 702 493 756 509
rect 319 339 373 355
rect 319 305 329 339
rect 363 305 373 339
rect 319 289 373 305
rect 455 339 509 355
rect 455 305 465 339
rect 499 305 509 339
rect 455 289 509 305
rect 455 203 509 219
rect 455 169 465 203
rect 499 169 509 203
rect 455 153 509 169
rect 591 203 645 219
rect 591 169 601 203
rect 635 169 645 203
rect 591 153 645 169
rect 467 131 497 153
rect 603 131 633 153
rect 714 131 744 493
rect 800 355 830 601
rect 788 339 842 355
rect 788 305 798 339
rect 832 305 842 339
rect 788 289 842 305
rect 800 131 830 289
rect 109 21 139 47
rect 195 21 225 47
rect 467 21 497 47
rect 603 21 633 47
rect 714 21 744 47
rect 800 21 830 47
<< polycont >>
rect 193 509 227 543
rect 107 373 141 407
rect 712 509 746 543
rect 329 305 363 339
rect 465 305 499 339
rect 465 169 499 203
rect 601 169 635 203
rect 798 305 832 339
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
rect 983 799 1012 833
rect 150 757 184 799
rect 39 715 73 731
rect 39 647 73 681
rect 755 757 789 799
rect 150 689 184 723
rect 150 639 184 655
rect 261 647 295 681
rect 39 543 73 613
rect 261 597 295 613
rect 397 715 431 731
rect 397 647 431 681
rect 39 119 73 509
rect 193 543 227 559
rect 193 493 227 509
rect 397 475 431 613
rect 533 647 567 681
rect 755 689 789 723
rect 755 639 789 655
rect 866 715 900 731
rect 866 647 900 681
rect 533 597 567 613
rect 712 543 746 559
rect 712 493 746 509
rect 533 475 615 491
rect 533 441 581 475
rect 533 425 615 441
rect 107 407 155 423
rect 141 373 155 407
rect 107 357 155 373
rect 236 119 270 373
rect 329 339 363 355
rect 329 289 363 305
rect 465 339 499 355
rect 465 289 499 305
rect 465 203 499 219
rect 465 153 499 169
rect 39 69 73 85
rect 150 93 184 109
rect 236 69 270 85
rect 533 119 567 425
rect 601 203 635 219
rect 601 153 635 169
rect 533 69 567 85
rect 669 119 703 373
rect 798 339 832 355
rect 798 289 832 305
rect 866 203 900 613
rect 949 339 983 355
rect 949 289 983 305
rect 866 119 900 169
rect 669 69 703 85
rect 755 93 789 109
rect 150 17 184 59
rect 866 69 900 85
rect 755 17 789 59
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
rect 983 -17 1012 17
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
rect 261 715 295 731
rect 261 697 295 715
rect 39 509 73 543
rect 193 509 227 543
rect 533 715 567 731
rect 533 697 567 715
rect 712 509 746 543
rect 397 441 431 475
rect 581 441 615 475
rect 236 373 270 407
rect 329 305 363 339
rect 465 305 499 339
rect 465 169 499 203
rect 669 373 703 407
rect 601 169 635 203
rect 798 305 832 339
rect 949 305 983 339
rect 866 169 900 203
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
<< metal1 >>
rect 0 833 1012 864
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
rect 983 799 1012 833
rect 0 768 1012 799
rect 249 731 307 737
rect 249 697 261 731
rect 295 728 307 731
rect 521 731 579 737
rect 521 728 533 731
rect 295 700 533 728
rect 295 697 307 700
rect 249 691 307 697
rect 521 697 533 700
rect 567 697 579 731
rect 521 691 579 697
rect 27 543 85 549
rect 27 509 39 543
rect 73 540 85 543
rect 181 543 239 549
rect 181 540 193 543
rect 73 512 193 540
rect 73 509 85 512
rect 27 503 85 509
rect 181 509 193 512
rect 227 540 239 543
rect 700 543 758 549
rect 700 540 712 543
rect 227 512 712 540
rect 227 509 239 512
rect 181 503 239 509
rect 700 509 712 512
rect 746 509 758 543
rect 700 503 758 509
rect 385 475 443 481
rect 385 441 397 475
rect 431 472 443 475
rect 569 475 627 481
rect 569 472 581 475
rect 431 444 581 472
rect 431 441 443 444
rect 385 435 443 441
rect 569 441 581 444
rect 615 441 627 475
rect 569 435 627 441
rect 224 407 282 413
rect 224 373 236 407
rect 270 404 282 407
rect 657 407 715 413
rect 657 404 669 407
rect 270 376 669 404
rect 270 373 282 376
rect 224 367 282 373
rect 657 373 669 376
rect 703 373 715 407
rect 657 367 715 373
rect 317 339 375 345
rect 317 305 329 339
rect 363 336 375 339
rect 453 339 511 345
rect 453 336 465 339
rect 363 308 465 336
rect 363 305 375 308
rect 317 299 375 305
rect 453 305 465 308
rect 499 336 511 339
rect 786 339 844 345
rect 786 336 798 339
rect 499 308 798 336
rect 499 305 511 308
rect 453 299 511 305
rect 786 305 798 308
rect 832 336 844 339
rect 937 339 995 345
rect 937 336 949 339
rect 832 308 949 336
rect 832 305 844 308
rect 786 299 844 305
rect 937 305 949 308
rect 983 305 995 339
rect 937 299 995 305
rect 453 203 511 209
rect 453 169 465 203
rect 499 200 511 203
rect 589 203 647 209
rect 589 200 601 203
rect 499 172 601 200
rect 499 169 511 172
rect 453 163 511 169
rect 589 169 601 172
rect 635 200 647 203
rect 854 203 912 209
rect 854 200 866 203
rect 635 172 866 200
rect 635 169 647 172
rect 589 163 647 169
rect 854 169 866 172
rect 900 169 912 203
rect 854 163 912 169
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali 121 357 155 423 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 949 339 983 355 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 1012 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 489 17 523 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 489 799 523 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 1012 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 581 475 615 491 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 816
string GENERATOR axtune draw step from cells/axtune_ebufn_2, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 1012 816
string MASKHINTS_NSDM 0 -38 1012 408
string MASKHINTS_PSDM 0 408 1012 854
<< end >>
