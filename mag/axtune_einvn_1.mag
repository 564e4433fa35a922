magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 1720 2124
rect -1298 -852 1758 2114
rect -1260 -1308 1720 -852
<< nwell >>
rect -38 408 498 854
<< pwell >>
rect 0 0 460 408
<< nmos >>
rect 142 47 172 131
rect 237 47 267 177
rect 321 47 351 177
<< pmoshvt >>
rect 142 685 172 769
rect 237 569 267 769
rect 321 569 351 769
<< ndiff >>
rect 187 131 237 177
rect 60 119 142 131
rect 60 85 72 119
rect 106 85 142 119
rect 60 47 142 85
rect 172 93 237 131
rect 172 59 192 93
rect 226 59 237 93
rect 172 47 237 59
rect 267 47 321 177
rect 351 165 433 177
rect 351 131 387 165
rect 421 131 433 165
rect 351 47 433 131
<< pdiff >>
rect 60 731 142 769
rect 60 697 72 731
rect 106 697 142 731
rect 60 685 142 697
rect 172 757 237 769
rect 172 723 192 757
rect 226 723 237 757
rect 172 685 237 723
rect 187 569 237 685
rect 267 569 321 769
rect 351 683 433 769
rect 351 649 387 683
rect 421 649 433 683
rect 351 615 433 649
rect 351 581 387 615
rect 421 581 433 615
rect 351 569 433 581
<< ndiffc >>
rect 72 85 106 119
rect 192 59 226 93
rect 387 131 421 165
<< pdiffc >>
rect 72 697 106 731
rect 192 723 226 757
rect 387 649 421 683
rect 387 581 421 615
<< poly >>
rect 142 769 172 795
rect 237 769 267 795
rect 321 769 351 795
rect 142 401 172 685
rect 237 537 267 569
rect 225 521 279 537
rect 225 487 235 521
rect 269 487 279 521
rect 225 471 279 487
rect 130 385 184 401
rect 130 351 140 385
rect 174 351 184 385
rect 130 335 184 351
rect 142 131 172 335
rect 237 177 267 471
rect 321 401 351 569
rect 309 385 363 401
rect 309 351 319 385
rect 353 351 363 385
rect 309 335 363 351
rect 309 249 363 265
rect 309 215 319 249
rect 353 215 363 249
rect 309 199 363 215
rect 321 177 351 199
rect 142 21 172 47
rect 237 21 267 47
rect 321 21 351 47
<< polycont >>
rect 235 487 269 521
rect 140 351 174 385
rect 319 351 353 385
rect 319 215 353 249
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 192 757 226 799
rect 72 731 106 747
rect 192 707 226 723
rect 72 249 106 697
rect 387 683 421 699
rect 387 615 421 649
rect 387 537 421 581
rect 213 521 269 537
rect 213 487 235 521
rect 213 471 269 487
rect 387 471 431 537
rect 140 385 174 401
rect 140 335 174 351
rect 305 385 353 401
rect 305 335 353 351
rect 72 119 106 215
rect 319 249 353 265
rect 319 199 353 215
rect 387 165 421 471
rect 387 115 421 131
rect 72 69 106 85
rect 192 93 226 109
rect 192 17 226 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 140 351 174 385
rect 305 351 319 385
rect 319 351 339 385
rect 72 215 106 249
rect 319 215 353 249
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 833 460 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 0 768 460 799
rect 128 385 186 391
rect 128 351 140 385
rect 174 382 186 385
rect 293 385 351 391
rect 293 382 305 385
rect 174 354 305 382
rect 174 351 186 354
rect 128 345 186 351
rect 293 351 305 354
rect 339 351 351 385
rect 293 345 351 351
rect 60 249 118 255
rect 60 215 72 249
rect 106 246 118 249
rect 307 249 365 255
rect 307 246 319 249
rect 106 218 319 246
rect 106 215 118 218
rect 60 209 118 215
rect 307 215 319 218
rect 353 215 365 249
rect 307 209 365 215
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 213 471 247 537 0 FreeSans 1 0 0 0 A
port 1 nsew signal input
flabel locali 305 385 339 401 0 FreeSans 1 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 460 48 0 FreeSans 1 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 213 17 247 51 0 FreeSans 1 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 213 799 247 833 0 FreeSans 1 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 460 864 0 FreeSans 1 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 397 471 431 537 0 FreeSans 1 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string GENERATOR axtune draw step from cells/axtune_einvn_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 460 816
string MASKHINTS_NSDM 0 -38 460 408
string MASKHINTS_PSDM 0 408 460 854
<< end >>
