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
rect 154 47 188 141
rect 253 47 283 131
rect 348 47 380 143
rect 484 47 516 143
rect 581 47 611 131
rect 689 47 719 177
<< pmoshvt >>
rect 146 569 196 769
rect 252 569 284 769
rect 346 569 382 769
rect 482 569 518 769
rect 580 569 612 769
rect 668 569 740 769
<< ndiff >>
rect 74 129 154 141
rect 74 95 86 129
rect 120 95 154 129
rect 74 47 154 95
rect 188 131 238 141
rect 298 131 348 143
rect 188 93 253 131
rect 188 59 208 93
rect 242 59 253 93
rect 188 47 253 59
rect 283 119 348 131
rect 283 85 303 119
rect 337 85 348 119
rect 283 47 348 85
rect 380 131 484 143
rect 380 97 415 131
rect 449 97 484 131
rect 380 47 484 97
rect 516 131 566 143
rect 626 131 689 177
rect 516 119 581 131
rect 516 85 536 119
rect 570 85 581 119
rect 516 47 581 85
rect 611 93 689 131
rect 611 59 644 93
rect 678 59 689 93
rect 611 47 689 59
rect 719 165 801 177
rect 719 131 755 165
rect 789 131 801 165
rect 719 47 801 131
<< pdiff >>
rect 89 683 146 769
rect 89 649 101 683
rect 135 649 146 683
rect 89 615 146 649
rect 89 581 101 615
rect 135 581 146 615
rect 89 569 146 581
rect 196 757 252 769
rect 196 723 207 757
rect 241 723 252 757
rect 196 689 252 723
rect 196 655 207 689
rect 241 655 252 689
rect 196 569 252 655
rect 284 690 346 769
rect 284 656 301 690
rect 335 656 346 690
rect 284 622 346 656
rect 284 588 301 622
rect 335 588 346 622
rect 284 569 346 588
rect 382 683 482 769
rect 382 649 415 683
rect 449 649 482 683
rect 382 615 482 649
rect 382 581 415 615
rect 449 581 482 615
rect 382 569 482 581
rect 518 690 580 769
rect 518 656 535 690
rect 569 656 580 690
rect 518 622 580 656
rect 518 588 535 622
rect 569 588 580 622
rect 518 569 580 588
rect 612 757 668 769
rect 612 723 623 757
rect 657 723 668 757
rect 612 689 668 723
rect 612 655 623 689
rect 657 655 668 689
rect 612 569 668 655
rect 740 683 801 769
rect 740 649 755 683
rect 789 649 801 683
rect 740 615 801 649
rect 740 581 755 615
rect 789 581 801 615
rect 740 569 801 581
<< ndiffc >>
rect 86 95 120 129
rect 208 59 242 93
rect 303 85 337 119
rect 415 97 449 131
rect 536 85 570 119
rect 644 59 678 93
rect 755 131 789 165
<< pdiffc >>
rect 101 649 135 683
rect 101 581 135 615
rect 207 723 241 757
rect 207 655 241 689
rect 301 656 335 690
rect 301 588 335 622
rect 415 649 449 683
rect 415 581 449 615
rect 535 656 569 690
rect 535 588 569 622
rect 623 723 657 757
rect 623 655 657 689
rect 755 649 789 683
rect 755 581 789 615
<< poly >>
rect 146 769 196 795
rect 252 769 284 795
rect 346 769 382 795
rect 482 769 518 795
rect 580 769 612 795
rect 668 769 740 795
rect 146 265 196 569
rect 252 537 284 569
rect 241 521 295 537
rect 241 487 251 521
rect 285 487 295 521
rect 241 471 295 487
rect 346 469 382 569
rect 482 469 518 569
rect 580 537 612 569
rect 569 521 623 537
rect 569 487 579 521
rect 613 487 623 521
rect 569 471 623 487
rect 668 521 740 569
rect 668 487 687 521
rect 721 487 740 521
rect 668 471 740 487
rect 337 453 391 469
rect 337 419 347 453
rect 381 419 391 453
rect 337 403 391 419
rect 473 453 527 469
rect 473 419 483 453
rect 517 419 527 453
rect 473 403 527 419
rect 241 385 295 401
rect 241 351 251 385
rect 285 351 295 385
rect 241 335 295 351
rect 144 249 198 265
rect 144 215 154 249
rect 188 215 198 249
rect 144 199 198 215
rect 154 141 188 199
rect 253 131 283 335
rect 348 143 380 403
rect 484 143 516 403
rect 569 385 623 401
rect 569 351 579 385
rect 613 351 623 385
rect 569 335 623 351
rect 581 131 611 335
rect 689 177 719 471
rect 154 21 188 47
rect 253 21 283 47
rect 348 21 380 47
rect 484 21 516 47
rect 581 21 611 47
rect 689 21 719 47
<< polycont >>
rect 251 487 285 521
rect 579 487 613 521
rect 687 487 721 521
rect 347 419 381 453
rect 483 419 517 453
rect 251 351 285 385
rect 154 215 188 249
rect 579 351 613 385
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
rect 207 757 241 799
rect 623 757 657 799
rect 101 683 135 699
rect 101 615 135 649
rect 207 689 241 723
rect 207 639 241 655
rect 301 690 335 697
rect 101 469 135 581
rect 301 622 335 656
rect 301 572 335 588
rect 415 683 449 699
rect 415 615 449 649
rect 251 521 285 537
rect 251 471 285 487
rect 86 453 135 469
rect 86 419 101 453
rect 86 403 135 419
rect 347 453 381 469
rect 347 403 381 419
rect 86 129 120 403
rect 251 385 285 401
rect 251 335 285 351
rect 415 333 449 581
rect 535 690 569 697
rect 535 622 569 656
rect 623 689 657 723
rect 623 639 657 655
rect 755 683 789 699
rect 535 572 569 588
rect 755 615 789 649
rect 579 521 615 537
rect 579 471 615 487
rect 687 521 721 537
rect 687 471 721 487
rect 483 453 517 469
rect 483 403 517 419
rect 579 385 613 401
rect 579 335 613 351
rect 755 385 789 581
rect 397 267 449 333
rect 154 249 247 265
rect 188 215 247 249
rect 154 199 247 215
rect 303 119 337 215
rect 86 79 120 95
rect 208 93 242 109
rect 303 69 337 85
rect 415 131 449 267
rect 415 81 449 97
rect 536 119 570 215
rect 755 165 789 351
rect 755 115 789 131
rect 536 69 570 85
rect 644 93 678 109
rect 208 17 242 59
rect 644 17 678 59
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
rect 301 697 335 731
rect 251 487 285 521
rect 101 419 135 453
rect 347 419 381 453
rect 251 351 285 385
rect 535 697 569 731
rect 581 487 613 521
rect 613 487 615 521
rect 687 487 721 521
rect 483 419 517 453
rect 579 351 613 385
rect 755 351 789 385
rect 303 215 337 249
rect 536 215 570 249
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
rect 289 731 347 737
rect 289 697 301 731
rect 335 728 347 731
rect 523 731 581 737
rect 523 728 535 731
rect 335 700 535 728
rect 335 697 347 700
rect 289 691 347 697
rect 523 697 535 700
rect 569 697 581 731
rect 523 691 581 697
rect 239 521 297 527
rect 239 487 251 521
rect 285 518 297 521
rect 569 521 627 527
rect 569 518 581 521
rect 285 490 581 518
rect 285 487 297 490
rect 239 481 297 487
rect 569 487 581 490
rect 615 518 627 521
rect 675 521 733 527
rect 675 518 687 521
rect 615 490 687 518
rect 615 487 627 490
rect 569 481 627 487
rect 675 487 687 490
rect 721 487 733 521
rect 675 481 733 487
rect 89 453 147 459
rect 89 419 101 453
rect 135 450 147 453
rect 335 453 393 459
rect 335 450 347 453
rect 135 422 347 450
rect 135 419 147 422
rect 89 413 147 419
rect 335 419 347 422
rect 381 450 393 453
rect 471 453 529 459
rect 471 450 483 453
rect 381 422 483 450
rect 381 419 393 422
rect 335 413 393 419
rect 471 419 483 422
rect 517 419 529 453
rect 471 413 529 419
rect 239 385 297 391
rect 239 351 251 385
rect 285 382 297 385
rect 567 385 625 391
rect 567 382 579 385
rect 285 354 579 382
rect 285 351 297 354
rect 239 345 297 351
rect 567 351 579 354
rect 613 382 625 385
rect 743 385 801 391
rect 743 382 755 385
rect 613 354 755 382
rect 613 351 625 354
rect 567 345 625 351
rect 743 351 755 354
rect 789 351 801 385
rect 743 345 801 351
rect 291 249 349 255
rect 291 215 303 249
rect 337 246 349 249
rect 524 249 582 255
rect 524 246 536 249
rect 337 218 536 246
rect 337 215 349 218
rect 291 209 349 215
rect 524 215 536 218
rect 570 215 582 249
rect 524 209 582 215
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
flabel locali 213 199 247 265 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 581 521 615 537 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 397 267 431 333 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 816
string GENERATOR axtune draw step from cells/axtune_ebufn_2, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 828 816
string MASKHINTS_NSDM 0 -38 828 408
string MASKHINTS_PSDM 0 408 828 854
<< end >>
