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
rect 307 47 337 177
rect 399 47 429 177
rect 583 47 613 131
<< pmoshvt >>
rect 215 569 245 769
rect 399 569 429 769
rect 583 685 613 769
<< ndiff >>
rect 155 165 307 177
rect 155 131 167 165
rect 201 131 307 165
rect 155 47 307 131
rect 337 47 399 177
rect 429 131 568 177
rect 429 93 583 131
rect 429 59 443 93
rect 477 59 583 93
rect 429 47 583 59
rect 613 119 673 131
rect 613 85 627 119
rect 661 85 673 119
rect 613 47 673 85
<< pdiff >>
rect 63 683 215 769
rect 63 649 75 683
rect 109 649 215 683
rect 63 615 215 649
rect 63 581 75 615
rect 109 581 215 615
rect 63 569 215 581
rect 245 569 399 769
rect 429 757 583 769
rect 429 723 443 757
rect 477 723 583 757
rect 429 685 583 723
rect 613 731 765 769
rect 613 697 719 731
rect 753 697 765 731
rect 613 685 765 697
rect 429 569 568 685
<< ndiffc >>
rect 167 131 201 165
rect 443 59 477 93
rect 627 85 661 119
<< pdiffc >>
rect 75 649 109 683
rect 75 581 109 615
rect 443 723 477 757
rect 719 697 753 731
<< poly >>
rect 215 769 245 795
rect 399 769 429 795
rect 583 769 613 795
rect 215 469 245 569
rect 203 453 257 469
rect 203 419 213 453
rect 247 419 257 453
rect 203 403 257 419
rect 399 401 429 569
rect 583 469 613 685
rect 571 453 625 469
rect 571 419 581 453
rect 615 419 625 453
rect 571 403 625 419
rect 387 385 441 401
rect 387 351 397 385
rect 431 351 441 385
rect 387 335 441 351
rect 295 249 349 265
rect 295 215 305 249
rect 339 215 349 249
rect 295 199 349 215
rect 307 177 337 199
rect 399 177 429 335
rect 583 131 613 403
rect 307 21 337 47
rect 399 21 429 47
rect 583 21 613 47
<< polycont >>
rect 213 419 247 453
rect 581 419 615 453
rect 397 351 431 385
rect 305 215 339 249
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
rect 443 757 477 799
rect 443 707 477 723
rect 719 731 753 747
rect 75 683 109 699
rect 75 615 109 649
rect 75 317 109 581
rect 213 453 247 469
rect 213 403 247 419
rect 581 453 615 469
rect 581 403 615 419
rect 397 385 431 401
rect 397 335 431 351
rect 167 317 247 333
rect 201 283 247 317
rect 167 267 247 283
rect 167 165 201 267
rect 305 249 339 265
rect 719 249 753 697
rect 305 199 339 215
rect 167 115 201 131
rect 627 119 661 215
rect 443 93 477 109
rect 627 69 661 85
rect 443 17 477 59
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
rect 213 419 247 453
rect 581 419 615 453
rect 75 283 109 317
rect 167 283 201 317
rect 305 215 339 249
rect 627 215 661 249
rect 719 215 753 249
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
rect 201 453 259 459
rect 201 419 213 453
rect 247 450 259 453
rect 569 453 627 459
rect 569 450 581 453
rect 247 422 581 450
rect 247 419 259 422
rect 201 413 259 419
rect 569 419 581 422
rect 615 419 627 453
rect 569 413 627 419
rect 63 317 121 323
rect 63 283 75 317
rect 109 314 121 317
rect 155 317 213 323
rect 155 314 167 317
rect 109 286 167 314
rect 109 283 121 286
rect 63 277 121 283
rect 155 283 167 286
rect 201 314 213 317
rect 201 286 259 314
rect 201 283 213 286
rect 155 277 213 283
rect 293 249 351 255
rect 293 215 305 249
rect 339 246 351 249
rect 615 249 673 255
rect 615 246 627 249
rect 339 218 627 246
rect 339 215 351 218
rect 293 209 351 215
rect 615 215 627 218
rect 661 246 673 249
rect 707 249 765 255
rect 707 246 719 249
rect 661 218 719 246
rect 661 215 673 218
rect 615 209 673 215
rect 707 215 719 218
rect 753 215 765 249
rect 707 209 765 215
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
flabel locali 397 335 431 401 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 213 403 247 419 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 397 17 431 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 397 799 431 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 828 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 213 267 247 333 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 816
string GENERATOR axtune draw step from cells/axtune_einvn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 828 816
string MASKHINTS_NSDM 0 0 828 408
string MASKHINTS_PSDM 0 408 828 816
<< end >>
