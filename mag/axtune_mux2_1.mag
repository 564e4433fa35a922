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
rect 108 47 140 133
rect 205 47 237 131
rect 291 47 321 131
rect 377 47 407 131
rect 597 47 629 131
rect 686 47 722 131
<< pmoshvt >>
rect 99 619 149 769
rect 206 619 236 769
rect 376 619 408 769
rect 512 619 544 769
rect 598 619 628 769
rect 684 619 724 769
<< ndiff >>
rect 27 121 108 133
rect 27 87 39 121
rect 73 87 108 121
rect 27 47 108 87
rect 140 131 190 133
rect 140 93 205 131
rect 140 59 151 93
rect 185 59 205 93
rect 140 47 205 59
rect 237 47 291 131
rect 321 119 377 131
rect 321 85 332 119
rect 366 85 377 119
rect 321 47 377 85
rect 407 47 597 131
rect 629 93 686 131
rect 629 59 640 93
rect 674 59 686 93
rect 629 47 686 59
rect 722 119 801 131
rect 722 85 755 119
rect 789 85 801 119
rect 722 47 801 85
<< pdiff >>
rect 27 733 99 769
rect 27 699 39 733
rect 73 699 99 733
rect 27 665 99 699
rect 27 631 39 665
rect 73 631 99 665
rect 27 619 99 631
rect 149 757 206 769
rect 149 723 160 757
rect 194 723 206 757
rect 149 689 206 723
rect 149 655 160 689
rect 194 655 206 689
rect 149 619 206 655
rect 236 619 376 769
rect 408 733 512 769
rect 408 699 443 733
rect 477 699 512 733
rect 408 665 512 699
rect 408 631 443 665
rect 477 631 512 665
rect 408 619 512 631
rect 544 619 598 769
rect 628 757 684 769
rect 628 723 639 757
rect 673 723 684 757
rect 628 689 684 723
rect 628 655 639 689
rect 673 655 684 689
rect 628 619 684 655
rect 724 733 781 769
rect 724 699 735 733
rect 769 699 781 733
rect 724 665 781 699
rect 724 631 735 665
rect 769 631 781 665
rect 724 619 781 631
<< ndiffc >>
rect 39 87 73 121
rect 151 59 185 93
rect 332 85 366 119
rect 640 59 674 93
rect 755 85 789 119
<< pdiffc >>
rect 39 699 73 733
rect 39 631 73 665
rect 160 723 194 757
rect 160 655 194 689
rect 443 699 477 733
rect 443 631 477 665
rect 639 723 673 757
rect 639 655 673 689
rect 735 699 769 733
rect 735 631 769 665
<< poly >>
rect 99 769 149 795
rect 206 769 236 795
rect 376 769 408 795
rect 512 769 544 795
rect 598 769 628 795
rect 684 769 724 795
rect 99 221 149 619
rect 206 221 236 619
rect 376 493 408 619
rect 365 477 419 493
rect 365 443 375 477
rect 409 443 419 477
rect 365 427 419 443
rect 279 341 333 357
rect 279 307 289 341
rect 323 307 333 341
rect 279 291 333 307
rect 97 205 151 221
rect 97 171 107 205
rect 141 171 151 205
rect 97 155 151 171
rect 194 205 248 221
rect 194 171 204 205
rect 238 171 248 205
rect 194 155 248 171
rect 108 133 140 155
rect 205 131 237 155
rect 291 131 321 291
rect 377 131 407 427
rect 512 357 544 619
rect 598 561 628 619
rect 586 545 640 561
rect 586 511 596 545
rect 630 511 640 545
rect 586 495 640 511
rect 501 341 555 357
rect 501 307 511 341
rect 545 307 555 341
rect 501 291 555 307
rect 597 131 629 495
rect 684 221 724 619
rect 677 205 731 221
rect 677 171 687 205
rect 721 171 731 205
rect 677 155 731 171
rect 686 131 722 155
rect 108 21 140 47
rect 205 21 237 47
rect 291 21 321 47
rect 377 21 407 47
rect 597 21 629 47
rect 686 21 722 47
<< polycont >>
rect 375 443 409 477
rect 289 307 323 341
rect 107 171 141 205
rect 204 171 238 205
rect 596 511 630 545
rect 511 307 545 341
rect 687 171 721 205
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
rect 160 757 194 799
rect 39 733 73 749
rect 39 665 73 699
rect 639 757 673 799
rect 160 689 194 723
rect 160 639 194 655
rect 443 733 477 749
rect 443 665 477 699
rect 39 545 73 631
rect 39 121 73 511
rect 639 689 673 723
rect 639 639 673 655
rect 735 733 769 749
rect 735 665 769 699
rect 213 477 247 493
rect 213 427 247 443
rect 375 477 409 493
rect 375 427 409 443
rect 289 341 323 357
rect 289 291 323 307
rect 107 205 141 221
rect 107 155 141 171
rect 204 205 247 221
rect 443 205 477 631
rect 735 561 769 631
rect 596 545 630 561
rect 596 495 630 511
rect 735 495 799 561
rect 511 341 615 357
rect 545 307 581 341
rect 511 291 615 307
rect 204 155 247 171
rect 687 205 721 221
rect 332 119 366 171
rect 687 155 721 171
rect 39 71 73 87
rect 151 93 185 109
rect 755 119 789 495
rect 332 69 366 85
rect 640 93 674 109
rect 151 17 185 59
rect 755 69 789 85
rect 640 17 674 59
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
rect 39 511 73 545
rect 213 443 247 477
rect 375 443 409 477
rect 289 307 323 341
rect 107 171 141 205
rect 596 511 630 545
rect 581 307 615 341
rect 213 171 238 205
rect 238 171 247 205
rect 332 171 366 205
rect 443 171 477 205
rect 687 171 721 205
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
rect 27 545 85 551
rect 27 511 39 545
rect 73 542 85 545
rect 584 545 642 551
rect 584 542 596 545
rect 73 514 596 542
rect 73 511 85 514
rect 27 505 85 511
rect 584 511 596 514
rect 630 511 642 545
rect 584 505 642 511
rect 201 477 259 483
rect 201 443 213 477
rect 247 474 259 477
rect 363 477 421 483
rect 363 474 375 477
rect 247 446 375 474
rect 247 443 259 446
rect 201 437 259 443
rect 363 443 375 446
rect 409 443 421 477
rect 363 437 421 443
rect 277 341 335 347
rect 277 307 289 341
rect 323 338 335 341
rect 569 341 627 347
rect 569 338 581 341
rect 323 310 581 338
rect 323 307 335 310
rect 277 301 335 307
rect 569 307 581 310
rect 615 307 627 341
rect 569 301 627 307
rect 95 205 153 211
rect 95 171 107 205
rect 141 202 153 205
rect 201 205 259 211
rect 201 202 213 205
rect 141 174 213 202
rect 141 171 153 174
rect 95 165 153 171
rect 201 171 213 174
rect 247 171 259 205
rect 201 165 259 171
rect 320 205 378 211
rect 320 171 332 205
rect 366 202 378 205
rect 431 205 489 211
rect 431 202 443 205
rect 366 174 443 202
rect 366 171 378 174
rect 320 165 378 171
rect 431 171 443 174
rect 477 202 489 205
rect 675 205 733 211
rect 675 202 687 205
rect 477 174 687 202
rect 477 171 489 174
rect 431 165 489 171
rect 675 171 687 174
rect 721 171 733 205
rect 675 165 733 171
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
flabel locali 213 477 247 493 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 581 341 615 357 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 213 205 247 221 0 FreeSans 1 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 765 495 799 561 0 FreeSans 1 0 0 0 X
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
