magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -1260 2114 3192 2124
rect -1298 -852 3230 2114
rect -1260 -1308 3192 -852
<< nwell >>
rect -38 408 1970 854
<< pwell >>
rect 0 0 1932 408
<< nmos >>
rect 109 47 139 131
rect 207 47 237 131
rect 291 47 321 131
rect 385 47 415 131
rect 626 47 656 131
rect 712 47 742 131
rect 796 47 826 131
rect 890 47 920 131
rect 1131 47 1161 131
rect 1226 47 1256 139
rect 1310 47 1342 139
rect 1446 47 1478 139
rect 1617 47 1647 139
rect 1715 47 1745 131
<< pmoshvt >>
rect 106 671 142 769
rect 207 685 237 769
rect 375 673 425 769
rect 511 673 561 769
rect 626 685 656 769
rect 712 685 742 769
rect 880 673 930 769
rect 1016 673 1066 769
rect 1131 685 1161 769
rect 1226 601 1256 769
rect 1447 601 1477 769
rect 1533 601 1563 769
rect 1617 601 1647 769
rect 1712 671 1748 769
<< ndiff >>
rect 1176 131 1226 139
rect 27 119 109 131
rect 27 85 39 119
rect 73 85 109 119
rect 27 47 109 85
rect 139 93 207 131
rect 139 59 150 93
rect 184 59 207 93
rect 139 47 207 59
rect 237 47 291 131
rect 321 119 385 131
rect 321 85 332 119
rect 366 85 385 119
rect 321 47 385 85
rect 415 47 626 131
rect 656 93 712 131
rect 656 59 667 93
rect 701 59 712 93
rect 656 47 712 59
rect 742 47 796 131
rect 826 119 890 131
rect 826 85 837 119
rect 871 85 890 119
rect 826 47 890 85
rect 920 47 1131 131
rect 1161 93 1226 131
rect 1161 59 1172 93
rect 1206 59 1226 93
rect 1161 47 1226 59
rect 1256 47 1310 139
rect 1342 127 1446 139
rect 1342 93 1377 127
rect 1411 93 1446 127
rect 1342 47 1446 93
rect 1478 47 1617 139
rect 1647 131 1700 139
rect 1647 93 1715 131
rect 1647 59 1658 93
rect 1692 59 1715 93
rect 1647 47 1715 59
rect 1745 119 1827 131
rect 1745 85 1781 119
rect 1815 85 1827 119
rect 1745 47 1827 85
<< pdiff >>
rect 27 717 106 769
rect 27 683 39 717
rect 73 683 106 717
rect 27 671 106 683
rect 142 757 207 769
rect 142 723 153 757
rect 187 723 207 757
rect 142 685 207 723
rect 237 685 375 769
rect 142 671 192 685
rect 252 673 375 685
rect 425 719 511 769
rect 425 685 451 719
rect 485 685 511 719
rect 425 673 511 685
rect 561 685 626 769
rect 656 757 712 769
rect 656 723 667 757
rect 701 723 712 757
rect 656 685 712 723
rect 742 685 880 769
rect 561 673 611 685
rect 757 673 880 685
rect 930 719 1016 769
rect 930 685 956 719
rect 990 685 1016 719
rect 930 673 1016 685
rect 1066 685 1131 769
rect 1161 757 1226 769
rect 1161 723 1172 757
rect 1206 723 1226 757
rect 1161 685 1226 723
rect 1066 673 1116 685
rect 1176 601 1226 685
rect 1256 601 1447 769
rect 1477 715 1533 769
rect 1477 681 1488 715
rect 1522 681 1533 715
rect 1477 647 1533 681
rect 1477 613 1488 647
rect 1522 613 1533 647
rect 1477 601 1533 613
rect 1563 601 1617 769
rect 1647 757 1712 769
rect 1647 723 1658 757
rect 1692 723 1712 757
rect 1647 671 1712 723
rect 1748 717 1805 769
rect 1748 683 1759 717
rect 1793 683 1805 717
rect 1748 671 1805 683
rect 1647 601 1697 671
<< ndiffc >>
rect 39 85 73 119
rect 150 59 184 93
rect 332 85 366 119
rect 667 59 701 93
rect 837 85 871 119
rect 1172 59 1206 93
rect 1377 93 1411 127
rect 1658 59 1692 93
rect 1781 85 1815 119
<< pdiffc >>
rect 39 683 73 717
rect 153 723 187 757
rect 451 685 485 719
rect 667 723 701 757
rect 956 685 990 719
rect 1172 723 1206 757
rect 1488 681 1522 715
rect 1488 613 1522 647
rect 1658 723 1692 757
rect 1759 683 1793 717
<< poly >>
rect 106 769 142 795
rect 207 769 237 795
rect 375 769 425 795
rect 511 769 561 795
rect 626 769 656 795
rect 712 769 742 795
rect 880 769 930 795
rect 1016 769 1066 795
rect 1131 769 1161 795
rect 1226 769 1256 795
rect 1447 769 1477 795
rect 1533 769 1563 795
rect 1617 769 1647 795
rect 1712 769 1748 795
rect 106 431 142 671
rect 97 415 151 431
rect 97 381 107 415
rect 141 381 151 415
rect 97 365 151 381
rect 109 131 139 365
rect 207 295 237 685
rect 279 619 333 635
rect 279 585 289 619
rect 323 585 333 619
rect 279 569 333 585
rect 195 279 249 295
rect 195 245 205 279
rect 239 245 249 279
rect 195 229 249 245
rect 207 131 237 229
rect 291 131 321 569
rect 375 499 425 673
rect 511 635 561 673
rect 509 619 563 635
rect 509 585 519 619
rect 553 585 563 619
rect 509 569 563 585
rect 373 483 427 499
rect 373 449 383 483
rect 417 449 427 483
rect 373 433 427 449
rect 385 131 415 433
rect 626 431 656 685
rect 614 415 668 431
rect 614 381 624 415
rect 658 381 668 415
rect 614 365 668 381
rect 626 131 656 365
rect 712 295 742 685
rect 784 619 838 635
rect 784 585 794 619
rect 828 585 838 619
rect 784 569 838 585
rect 700 279 754 295
rect 700 245 710 279
rect 744 245 754 279
rect 700 229 754 245
rect 712 131 742 229
rect 796 131 826 569
rect 880 499 930 673
rect 1016 635 1066 673
rect 1014 619 1068 635
rect 1014 585 1024 619
rect 1058 585 1068 619
rect 1014 569 1068 585
rect 878 483 932 499
rect 878 449 888 483
rect 922 449 932 483
rect 878 433 932 449
rect 890 131 920 433
rect 1131 431 1161 685
rect 1226 567 1256 601
rect 1214 551 1268 567
rect 1214 517 1224 551
rect 1258 517 1268 551
rect 1214 501 1268 517
rect 1119 415 1173 431
rect 1119 381 1129 415
rect 1163 381 1173 415
rect 1119 365 1173 381
rect 1131 131 1161 365
rect 1226 139 1256 501
rect 1447 363 1477 601
rect 1435 347 1489 363
rect 1435 313 1445 347
rect 1479 313 1489 347
rect 1435 297 1489 313
rect 1299 211 1353 227
rect 1299 177 1309 211
rect 1343 177 1353 211
rect 1299 161 1353 177
rect 1310 139 1342 161
rect 1446 139 1478 297
rect 1533 227 1563 601
rect 1617 431 1647 601
rect 1712 431 1748 671
rect 1605 415 1659 431
rect 1605 381 1615 415
rect 1649 381 1659 415
rect 1605 365 1659 381
rect 1703 415 1757 431
rect 1703 381 1713 415
rect 1747 381 1757 415
rect 1703 365 1757 381
rect 1521 211 1575 227
rect 1521 177 1531 211
rect 1565 177 1575 211
rect 1521 161 1575 177
rect 1617 139 1647 365
rect 1715 131 1745 365
rect 109 21 139 47
rect 207 21 237 47
rect 291 21 321 47
rect 385 21 415 47
rect 626 21 656 47
rect 712 21 742 47
rect 796 21 826 47
rect 890 21 920 47
rect 1131 21 1161 47
rect 1226 21 1256 47
rect 1310 21 1342 47
rect 1446 21 1478 47
rect 1617 21 1647 47
rect 1715 21 1745 47
<< polycont >>
rect 107 381 141 415
rect 289 585 323 619
rect 205 245 239 279
rect 519 585 553 619
rect 383 449 417 483
rect 624 381 658 415
rect 794 585 828 619
rect 710 245 744 279
rect 1024 585 1058 619
rect 888 449 922 483
rect 1224 517 1258 551
rect 1129 381 1163 415
rect 1445 313 1479 347
rect 1309 177 1343 211
rect 1615 381 1649 415
rect 1713 381 1747 415
rect 1531 177 1565 211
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
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1932 833
rect 153 757 187 799
rect 39 717 73 733
rect 667 757 701 799
rect 153 707 187 723
rect 451 719 485 735
rect 39 279 73 683
rect 1172 757 1206 799
rect 667 707 701 723
rect 956 719 990 735
rect 289 619 323 635
rect 289 569 323 585
rect 213 483 247 499
rect 213 433 247 449
rect 383 483 417 499
rect 383 433 417 449
rect 107 415 141 431
rect 107 365 141 381
rect 39 119 73 245
rect 205 279 239 295
rect 205 229 239 245
rect 451 211 485 685
rect 1658 757 1692 799
rect 1172 707 1206 723
rect 1488 715 1522 731
rect 519 619 615 635
rect 553 585 581 619
rect 519 569 615 585
rect 794 619 828 635
rect 794 569 828 585
rect 765 483 799 499
rect 765 433 799 449
rect 888 483 922 499
rect 888 433 922 449
rect 624 415 658 431
rect 624 365 658 381
rect 956 347 990 685
rect 1658 707 1692 723
rect 1759 717 1793 733
rect 1488 647 1522 681
rect 1024 619 1075 635
rect 1024 569 1075 585
rect 1224 551 1258 567
rect 1224 501 1258 517
rect 1488 499 1522 613
rect 1759 567 1793 683
rect 1759 551 1815 567
rect 1793 517 1815 551
rect 1759 501 1815 517
rect 1488 483 1535 499
rect 1129 415 1167 431
rect 1129 365 1167 381
rect 710 279 744 295
rect 710 229 744 245
rect 332 119 366 177
rect 39 69 73 85
rect 150 93 184 109
rect 837 119 871 313
rect 1309 211 1343 227
rect 1309 161 1343 177
rect 332 69 366 85
rect 667 93 701 109
rect 150 17 184 59
rect 1377 127 1411 449
rect 1488 449 1501 483
rect 1488 433 1535 449
rect 1593 415 1649 431
rect 1593 365 1649 381
rect 1713 415 1747 431
rect 1713 365 1747 381
rect 1445 347 1479 363
rect 1445 297 1479 313
rect 1531 211 1565 227
rect 1531 161 1565 177
rect 837 69 871 85
rect 1172 93 1206 109
rect 667 17 701 59
rect 1781 119 1815 501
rect 1377 77 1411 93
rect 1658 93 1692 109
rect 1172 17 1206 59
rect 1781 69 1815 85
rect 1658 17 1692 59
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 1409 799 1443 833
rect 1501 799 1535 833
rect 1593 799 1627 833
rect 1685 799 1719 833
rect 1777 799 1811 833
rect 1869 799 1903 833
rect 289 585 323 619
rect 213 449 247 483
rect 383 449 417 483
rect 107 381 141 415
rect 39 245 73 279
rect 205 245 239 279
rect 581 585 615 619
rect 794 585 828 619
rect 765 449 799 483
rect 888 449 922 483
rect 624 381 658 415
rect 1041 585 1058 619
rect 1058 585 1075 619
rect 1224 517 1258 551
rect 1759 517 1793 551
rect 1377 449 1411 483
rect 1133 381 1163 415
rect 1163 381 1167 415
rect 837 313 871 347
rect 956 313 990 347
rect 710 245 744 279
rect 332 177 366 211
rect 451 177 485 211
rect 1309 177 1343 211
rect 1501 449 1535 483
rect 1593 381 1615 415
rect 1615 381 1627 415
rect 1713 381 1747 415
rect 1445 313 1479 347
rect 1531 177 1565 211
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 833 1932 864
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
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1932 833
rect 0 768 1932 799
rect 277 619 335 625
rect 277 585 289 619
rect 323 616 335 619
rect 569 619 627 625
rect 569 616 581 619
rect 323 588 581 616
rect 323 585 335 588
rect 277 579 335 585
rect 569 585 581 588
rect 615 585 627 619
rect 569 579 627 585
rect 782 619 840 625
rect 782 585 794 619
rect 828 616 840 619
rect 1029 619 1087 625
rect 1029 616 1041 619
rect 828 588 1041 616
rect 828 585 840 588
rect 782 579 840 585
rect 1029 585 1041 588
rect 1075 585 1087 619
rect 1029 579 1087 585
rect 1212 551 1270 557
rect 1212 517 1224 551
rect 1258 548 1270 551
rect 1747 551 1805 557
rect 1747 548 1759 551
rect 1258 520 1759 548
rect 1258 517 1270 520
rect 1212 511 1270 517
rect 1747 517 1759 520
rect 1793 517 1805 551
rect 1747 511 1805 517
rect 201 483 259 489
rect 201 449 213 483
rect 247 480 259 483
rect 371 483 429 489
rect 371 480 383 483
rect 247 452 383 480
rect 247 449 259 452
rect 201 443 259 449
rect 371 449 383 452
rect 417 449 429 483
rect 371 443 429 449
rect 753 483 811 489
rect 753 449 765 483
rect 799 480 811 483
rect 876 483 934 489
rect 876 480 888 483
rect 799 452 888 480
rect 799 449 811 452
rect 753 443 811 449
rect 876 449 888 452
rect 922 449 934 483
rect 876 443 934 449
rect 1365 483 1423 489
rect 1365 449 1377 483
rect 1411 480 1423 483
rect 1489 483 1547 489
rect 1489 480 1501 483
rect 1411 452 1501 480
rect 1411 449 1423 452
rect 1365 443 1423 449
rect 1489 449 1501 452
rect 1535 449 1547 483
rect 1489 443 1547 449
rect 95 415 153 421
rect 95 381 107 415
rect 141 412 153 415
rect 612 415 670 421
rect 612 412 624 415
rect 141 384 624 412
rect 141 381 153 384
rect 95 375 153 381
rect 612 381 624 384
rect 658 412 670 415
rect 1121 415 1179 421
rect 1121 412 1133 415
rect 658 384 1133 412
rect 658 381 670 384
rect 612 375 670 381
rect 1121 381 1133 384
rect 1167 381 1179 415
rect 1121 375 1179 381
rect 1581 415 1639 421
rect 1581 381 1593 415
rect 1627 412 1639 415
rect 1701 415 1759 421
rect 1701 412 1713 415
rect 1627 384 1713 412
rect 1627 381 1639 384
rect 1581 375 1639 381
rect 1701 381 1713 384
rect 1747 381 1759 415
rect 1701 375 1759 381
rect 825 347 883 353
rect 825 313 837 347
rect 871 344 883 347
rect 944 347 1002 353
rect 944 344 956 347
rect 871 316 956 344
rect 871 313 883 316
rect 825 307 883 313
rect 944 313 956 316
rect 990 344 1002 347
rect 1433 347 1491 353
rect 1433 344 1445 347
rect 990 316 1445 344
rect 990 313 1002 316
rect 944 307 1002 313
rect 1433 313 1445 316
rect 1479 313 1491 347
rect 1433 307 1491 313
rect 27 279 85 285
rect 27 245 39 279
rect 73 276 85 279
rect 193 279 251 285
rect 193 276 205 279
rect 73 248 205 276
rect 73 245 85 248
rect 27 239 85 245
rect 193 245 205 248
rect 239 276 251 279
rect 698 279 756 285
rect 698 276 710 279
rect 239 248 710 276
rect 239 245 251 248
rect 193 239 251 245
rect 698 245 710 248
rect 744 245 756 279
rect 698 239 756 245
rect 320 211 378 217
rect 320 177 332 211
rect 366 208 378 211
rect 439 211 497 217
rect 439 208 451 211
rect 366 180 451 208
rect 366 177 378 180
rect 320 171 378 177
rect 439 177 451 180
rect 485 208 497 211
rect 1297 211 1355 217
rect 1297 208 1309 211
rect 485 180 1309 208
rect 485 177 497 180
rect 439 171 497 177
rect 1297 177 1309 180
rect 1343 208 1355 211
rect 1519 211 1577 217
rect 1519 208 1531 211
rect 1343 180 1531 208
rect 1343 177 1355 180
rect 1297 171 1355 177
rect 1519 177 1531 180
rect 1565 177 1577 211
rect 1519 171 1577 177
rect 0 17 1932 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel locali 581 619 615 635 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 213 483 247 499 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 1041 619 1075 635 0 FreeSans 1 0 0 0 A2
port 3 nsew signal input
flabel locali 765 483 799 499 0 FreeSans 1 0 0 0 A3
port 4 nsew signal input
flabel locali 1133 415 1167 431 0 FreeSans 1 0 0 0 S0
port 5 nsew signal input
flabel locali 1593 415 1627 431 0 FreeSans 1 0 0 0 S1
port 6 nsew signal input
flabel metal1 0 -48 1932 48 0 FreeSans 1 0 0 0 VGND
port 7 nsew ground bidirectional
flabel pwell 949 17 983 51 0 FreeSans 1 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell 949 799 983 833 0 FreeSans 1 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 0 768 1932 864 0 FreeSans 1 0 0 0 VPWR
port 10 nsew power bidirectional
flabel locali 1501 483 1535 499 0 FreeSans 1 0 0 0 X
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1932 816
string GENERATOR axtune draw step from cells/axtune_mux4_1, do not edit
string LEFclass CORE
string LEFsite axtune_bit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 408 1932 816
string MASKHINTS_NSDM 0 -38 1932 408
string MASKHINTS_PSDM 0 408 1932 854
<< end >>
