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
rect 169 47 199 131
rect 307 47 337 177
rect 491 47 521 177
<< pmoshvt >>
rect 169 685 199 769
rect 307 569 337 769
rect 399 569 429 769
<< ndiff >>
rect 214 131 307 177
rect 109 119 169 131
rect 109 85 121 119
rect 155 85 169 119
rect 109 47 169 85
rect 199 93 307 131
rect 199 59 259 93
rect 293 59 307 93
rect 199 47 307 59
rect 337 47 491 177
rect 521 165 627 177
rect 521 131 581 165
rect 615 131 627 165
rect 521 47 627 131
<< pdiff >>
rect 63 731 169 769
rect 63 697 75 731
rect 109 697 169 731
rect 63 685 169 697
rect 199 757 307 769
rect 199 723 259 757
rect 293 723 307 757
rect 199 685 307 723
rect 214 569 307 685
rect 337 569 399 769
rect 429 683 489 769
rect 429 649 443 683
rect 477 649 489 683
rect 429 615 489 649
rect 429 581 443 615
rect 477 581 489 615
rect 429 569 489 581
<< ndiffc >>
rect 121 85 155 119
rect 259 59 293 93
rect 581 131 615 165
<< pdiffc >>
rect 75 697 109 731
rect 259 723 293 757
rect 443 649 477 683
rect 443 581 477 615
<< poly >>
rect 169 769 199 795
rect 307 769 337 795
rect 399 769 429 795
rect 169 401 199 685
rect 307 537 337 569
rect 295 521 349 537
rect 295 487 305 521
rect 339 487 349 521
rect 295 471 349 487
rect 157 385 211 401
rect 157 351 167 385
rect 201 351 211 385
rect 157 335 211 351
rect 169 131 199 335
rect 307 177 337 471
rect 399 401 429 569
rect 387 385 441 401
rect 387 351 397 385
rect 431 351 441 385
rect 387 335 441 351
rect 479 249 533 265
rect 479 215 489 249
rect 523 215 533 249
rect 479 199 533 215
rect 491 177 521 199
rect 169 21 199 47
rect 307 21 337 47
rect 491 21 521 47
<< polycont >>
rect 305 487 339 521
rect 167 351 201 385
rect 397 351 431 385
rect 489 215 523 249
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
rect 259 757 293 799
rect 75 731 109 747
rect 259 707 293 723
rect 75 265 109 697
rect 443 683 477 699
rect 443 615 477 649
rect 305 521 339 537
rect 443 521 477 581
rect 305 471 339 487
rect 167 385 201 401
rect 167 335 201 351
rect 397 385 431 401
rect 397 335 431 351
rect 75 249 155 265
rect 109 215 155 249
rect 75 199 155 215
rect 489 249 523 265
rect 489 199 523 215
rect 121 119 155 199
rect 581 165 615 487
rect 581 115 615 131
rect 121 69 155 85
rect 259 93 293 109
rect 259 17 293 59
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
rect 443 487 477 521
rect 581 487 615 521
rect 167 351 201 385
rect 397 351 431 385
rect 75 215 109 249
rect 489 215 523 249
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
rect 431 521 489 527
rect 431 487 443 521
rect 477 518 489 521
rect 569 521 627 527
rect 569 518 581 521
rect 477 490 581 518
rect 477 487 489 490
rect 431 481 489 487
rect 569 487 581 490
rect 615 487 627 521
rect 569 481 627 487
rect 155 385 213 391
rect 155 351 167 385
rect 201 382 213 385
rect 385 385 443 391
rect 385 382 397 385
rect 201 354 397 382
rect 201 351 213 354
rect 155 345 213 351
rect 385 351 397 354
rect 431 351 443 385
rect 385 345 443 351
rect 63 249 121 255
rect 63 215 75 249
rect 109 246 121 249
rect 477 249 535 255
rect 477 246 489 249
rect 109 218 489 246
rect 109 215 121 218
rect 63 209 121 215
rect 477 215 489 218
rect 523 215 535 249
rect 477 209 535 215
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
flabel locali 305 471 339 537 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 397 385 431 401 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 351 17 385 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 351 799 385 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 736 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 581 421 615 487 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 816
string GENERATOR axtune draw step from cells/axtune_einvn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 736 816
string MASKHINTS_NSDM 0 0 736 408
string MASKHINTS_PSDM 0 408 736 816
<< end >>
