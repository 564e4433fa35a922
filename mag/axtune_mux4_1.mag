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
rect 107 47 141 131
rect 214 47 244 131
rect 298 47 332 131
rect 392 47 426 131
rect 635 47 665 131
rect 721 47 751 131
rect 805 47 839 131
rect 899 47 933 131
rect 1142 47 1172 131
rect 1237 47 1267 139
rect 1321 47 1353 139
rect 1457 47 1489 139
rect 1628 47 1658 139
rect 1731 47 1765 131
<< pmoshvt >>
rect 99 599 149 769
rect 214 685 244 769
rect 384 667 434 769
rect 520 667 570 769
rect 635 685 665 769
rect 721 685 751 769
rect 891 667 941 769
rect 1027 667 1077 769
rect 1142 685 1172 769
rect 1237 601 1267 769
rect 1458 601 1488 769
rect 1544 601 1574 769
rect 1628 601 1658 769
rect 1723 599 1773 769
<< ndiff >>
rect 1187 131 1237 139
rect 27 119 107 131
rect 27 85 39 119
rect 73 85 107 119
rect 27 47 107 85
rect 141 93 214 131
rect 141 59 152 93
rect 186 59 214 93
rect 141 47 214 59
rect 244 47 298 131
rect 332 119 392 131
rect 332 85 343 119
rect 377 85 392 119
rect 332 47 392 85
rect 426 47 635 131
rect 665 93 721 131
rect 665 59 676 93
rect 710 59 721 93
rect 665 47 721 59
rect 751 47 805 131
rect 839 119 899 131
rect 839 85 850 119
rect 884 85 899 119
rect 839 47 899 85
rect 933 47 1142 131
rect 1172 93 1237 131
rect 1172 59 1183 93
rect 1217 59 1237 93
rect 1172 47 1237 59
rect 1267 47 1321 139
rect 1353 127 1457 139
rect 1353 93 1388 127
rect 1422 93 1457 127
rect 1353 47 1457 93
rect 1489 47 1628 139
rect 1658 131 1716 139
rect 1658 93 1731 131
rect 1658 59 1669 93
rect 1703 59 1731 93
rect 1658 47 1731 59
rect 1765 119 1845 131
rect 1765 85 1799 119
rect 1833 85 1845 119
rect 1765 47 1845 85
<< pdiff >>
rect 27 713 99 769
rect 27 679 39 713
rect 73 679 99 713
rect 27 645 99 679
rect 27 611 39 645
rect 73 611 99 645
rect 27 599 99 611
rect 149 757 214 769
rect 149 723 160 757
rect 194 723 214 757
rect 149 685 214 723
rect 244 685 384 769
rect 149 599 199 685
rect 259 667 384 685
rect 434 713 520 769
rect 434 679 460 713
rect 494 679 520 713
rect 434 667 520 679
rect 570 685 635 769
rect 665 757 721 769
rect 665 723 676 757
rect 710 723 721 757
rect 665 685 721 723
rect 751 685 891 769
rect 570 667 620 685
rect 766 667 891 685
rect 941 713 1027 769
rect 941 679 967 713
rect 1001 679 1027 713
rect 941 667 1027 679
rect 1077 685 1142 769
rect 1172 757 1237 769
rect 1172 723 1183 757
rect 1217 723 1237 757
rect 1172 685 1237 723
rect 1077 667 1127 685
rect 1187 601 1237 685
rect 1267 601 1458 769
rect 1488 715 1544 769
rect 1488 681 1499 715
rect 1533 681 1544 715
rect 1488 647 1544 681
rect 1488 613 1499 647
rect 1533 613 1544 647
rect 1488 601 1544 613
rect 1574 601 1628 769
rect 1658 757 1723 769
rect 1658 723 1669 757
rect 1703 723 1723 757
rect 1658 689 1723 723
rect 1658 655 1669 689
rect 1703 655 1723 689
rect 1658 601 1723 655
rect 1673 599 1723 601
rect 1773 713 1830 769
rect 1773 679 1784 713
rect 1818 679 1830 713
rect 1773 645 1830 679
rect 1773 611 1784 645
rect 1818 611 1830 645
rect 1773 599 1830 611
<< ndiffc >>
rect 39 85 73 119
rect 152 59 186 93
rect 343 85 377 119
rect 676 59 710 93
rect 850 85 884 119
rect 1183 59 1217 93
rect 1388 93 1422 127
rect 1669 59 1703 93
rect 1799 85 1833 119
<< pdiffc >>
rect 39 679 73 713
rect 39 611 73 645
rect 160 723 194 757
rect 460 679 494 713
rect 676 723 710 757
rect 967 679 1001 713
rect 1183 723 1217 757
rect 1499 681 1533 715
rect 1499 613 1533 647
rect 1669 723 1703 757
rect 1669 655 1703 689
rect 1784 679 1818 713
rect 1784 611 1818 645
<< poly >>
rect 99 769 149 795
rect 214 769 244 795
rect 384 769 434 795
rect 520 769 570 795
rect 635 769 665 795
rect 721 769 751 795
rect 891 769 941 795
rect 1027 769 1077 795
rect 1142 769 1172 795
rect 1237 769 1267 795
rect 1458 769 1488 795
rect 1544 769 1574 795
rect 1628 769 1658 795
rect 1723 769 1773 795
rect 99 431 149 599
rect 97 415 151 431
rect 97 381 107 415
rect 141 381 151 415
rect 97 365 151 381
rect 107 131 141 365
rect 214 295 244 685
rect 288 619 342 635
rect 288 585 298 619
rect 332 585 342 619
rect 288 569 342 585
rect 202 279 256 295
rect 202 245 212 279
rect 246 245 256 279
rect 202 229 256 245
rect 214 131 244 229
rect 298 131 332 569
rect 384 499 434 667
rect 520 635 570 667
rect 518 619 572 635
rect 518 585 528 619
rect 562 585 572 619
rect 518 569 572 585
rect 382 483 436 499
rect 382 449 392 483
rect 426 449 436 483
rect 382 433 436 449
rect 392 131 426 433
rect 635 431 665 685
rect 623 415 677 431
rect 623 381 633 415
rect 667 381 677 415
rect 623 365 677 381
rect 635 131 665 365
rect 721 295 751 685
rect 795 619 849 635
rect 795 585 805 619
rect 839 585 849 619
rect 795 569 849 585
rect 709 279 763 295
rect 709 245 719 279
rect 753 245 763 279
rect 709 229 763 245
rect 721 131 751 229
rect 805 131 839 569
rect 891 499 941 667
rect 1027 635 1077 667
rect 1025 619 1079 635
rect 1025 585 1035 619
rect 1069 585 1079 619
rect 1025 569 1079 585
rect 889 483 943 499
rect 889 449 899 483
rect 933 449 943 483
rect 889 433 943 449
rect 899 131 933 433
rect 1142 431 1172 685
rect 1237 567 1267 601
rect 1225 551 1279 567
rect 1225 517 1235 551
rect 1269 517 1279 551
rect 1225 501 1279 517
rect 1130 415 1184 431
rect 1130 381 1140 415
rect 1174 381 1184 415
rect 1130 365 1184 381
rect 1142 131 1172 365
rect 1237 139 1267 501
rect 1458 363 1488 601
rect 1446 347 1500 363
rect 1446 313 1456 347
rect 1490 313 1500 347
rect 1446 297 1500 313
rect 1310 211 1364 227
rect 1310 177 1320 211
rect 1354 177 1364 211
rect 1310 161 1364 177
rect 1321 139 1353 161
rect 1457 139 1489 297
rect 1544 227 1574 601
rect 1628 431 1658 601
rect 1723 431 1773 599
rect 1616 415 1670 431
rect 1616 381 1626 415
rect 1660 381 1670 415
rect 1616 365 1670 381
rect 1721 415 1775 431
rect 1721 381 1731 415
rect 1765 381 1775 415
rect 1721 365 1775 381
rect 1532 211 1586 227
rect 1532 177 1542 211
rect 1576 177 1586 211
rect 1532 161 1586 177
rect 1628 139 1658 365
rect 1731 131 1765 365
rect 107 21 141 47
rect 214 21 244 47
rect 298 21 332 47
rect 392 21 426 47
rect 635 21 665 47
rect 721 21 751 47
rect 805 21 839 47
rect 899 21 933 47
rect 1142 21 1172 47
rect 1237 21 1267 47
rect 1321 21 1353 47
rect 1457 21 1489 47
rect 1628 21 1658 47
rect 1731 21 1765 47
<< polycont >>
rect 107 381 141 415
rect 298 585 332 619
rect 212 245 246 279
rect 528 585 562 619
rect 392 449 426 483
rect 633 381 667 415
rect 805 585 839 619
rect 719 245 753 279
rect 1035 585 1069 619
rect 899 449 933 483
rect 1235 517 1269 551
rect 1140 381 1174 415
rect 1456 313 1490 347
rect 1320 177 1354 211
rect 1626 381 1660 415
rect 1731 381 1765 415
rect 1542 177 1576 211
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
rect 160 757 194 799
rect 39 713 73 729
rect 676 757 710 799
rect 160 707 194 723
rect 460 713 494 729
rect 39 645 73 679
rect 1183 757 1217 799
rect 676 707 710 723
rect 967 713 1001 729
rect 39 279 73 611
rect 298 619 332 635
rect 298 569 332 585
rect 213 483 247 499
rect 213 433 247 449
rect 392 483 426 499
rect 392 433 426 449
rect 107 415 141 431
rect 107 365 141 381
rect 39 119 73 245
rect 212 279 246 295
rect 212 229 246 245
rect 460 211 494 679
rect 1669 757 1703 799
rect 1183 707 1217 723
rect 1499 715 1533 731
rect 528 619 615 635
rect 562 585 581 619
rect 528 569 615 585
rect 805 619 839 635
rect 805 569 839 585
rect 765 483 799 499
rect 765 433 799 449
rect 899 483 933 499
rect 899 433 933 449
rect 633 415 667 431
rect 633 365 667 381
rect 967 347 1001 679
rect 1499 647 1533 681
rect 1035 619 1075 635
rect 1035 569 1075 585
rect 1669 689 1703 723
rect 1669 639 1703 655
rect 1784 713 1818 729
rect 1784 645 1818 679
rect 1235 551 1269 567
rect 1235 501 1269 517
rect 1499 499 1533 613
rect 1784 567 1818 611
rect 1784 551 1833 567
rect 1818 517 1833 551
rect 1784 501 1833 517
rect 1499 483 1535 499
rect 1133 415 1174 431
rect 1133 365 1174 381
rect 719 279 753 295
rect 719 229 753 245
rect 343 119 377 177
rect 39 69 73 85
rect 152 93 186 109
rect 850 119 884 313
rect 1320 211 1354 227
rect 1320 161 1354 177
rect 343 69 377 85
rect 676 93 710 109
rect 152 17 186 59
rect 1388 127 1422 449
rect 1499 449 1501 483
rect 1499 433 1535 449
rect 1593 415 1660 431
rect 1593 365 1660 381
rect 1731 415 1765 431
rect 1731 365 1765 381
rect 1456 347 1490 363
rect 1456 297 1490 313
rect 1542 211 1576 227
rect 1542 161 1576 177
rect 850 69 884 85
rect 1183 93 1217 109
rect 676 17 710 59
rect 1799 119 1833 501
rect 1388 77 1422 93
rect 1669 93 1703 109
rect 1183 17 1217 59
rect 1799 69 1833 85
rect 1669 17 1703 59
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
rect 298 585 332 619
rect 213 449 247 483
rect 392 449 426 483
rect 107 381 141 415
rect 39 245 73 279
rect 212 245 246 279
rect 581 585 615 619
rect 805 585 839 619
rect 765 449 799 483
rect 899 449 933 483
rect 633 381 667 415
rect 1041 585 1069 619
rect 1069 585 1075 619
rect 1235 517 1269 551
rect 1784 517 1818 551
rect 1388 449 1422 483
rect 1133 381 1140 415
rect 1140 381 1167 415
rect 850 313 884 347
rect 967 313 1001 347
rect 719 245 753 279
rect 343 177 377 211
rect 460 177 494 211
rect 1320 177 1354 211
rect 1501 449 1535 483
rect 1593 381 1626 415
rect 1626 381 1627 415
rect 1731 381 1765 415
rect 1456 313 1490 347
rect 1542 177 1576 211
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
rect 286 619 344 625
rect 286 585 298 619
rect 332 616 344 619
rect 569 619 627 625
rect 569 616 581 619
rect 332 588 581 616
rect 332 585 344 588
rect 286 579 344 585
rect 569 585 581 588
rect 615 585 627 619
rect 569 579 627 585
rect 793 619 851 625
rect 793 585 805 619
rect 839 616 851 619
rect 1029 619 1087 625
rect 1029 616 1041 619
rect 839 588 1041 616
rect 839 585 851 588
rect 793 579 851 585
rect 1029 585 1041 588
rect 1075 585 1087 619
rect 1029 579 1087 585
rect 1223 551 1281 557
rect 1223 517 1235 551
rect 1269 548 1281 551
rect 1772 551 1830 557
rect 1772 548 1784 551
rect 1269 520 1784 548
rect 1269 517 1281 520
rect 1223 511 1281 517
rect 1772 517 1784 520
rect 1818 517 1830 551
rect 1772 511 1830 517
rect 201 483 259 489
rect 201 449 213 483
rect 247 480 259 483
rect 380 483 438 489
rect 380 480 392 483
rect 247 452 392 480
rect 247 449 259 452
rect 201 443 259 449
rect 380 449 392 452
rect 426 449 438 483
rect 380 443 438 449
rect 753 483 811 489
rect 753 449 765 483
rect 799 480 811 483
rect 887 483 945 489
rect 887 480 899 483
rect 799 452 899 480
rect 799 449 811 452
rect 753 443 811 449
rect 887 449 899 452
rect 933 449 945 483
rect 887 443 945 449
rect 1376 483 1434 489
rect 1376 449 1388 483
rect 1422 480 1434 483
rect 1489 483 1547 489
rect 1489 480 1501 483
rect 1422 452 1501 480
rect 1422 449 1434 452
rect 1376 443 1434 449
rect 1489 449 1501 452
rect 1535 449 1547 483
rect 1489 443 1547 449
rect 95 415 153 421
rect 95 381 107 415
rect 141 412 153 415
rect 621 415 679 421
rect 621 412 633 415
rect 141 384 633 412
rect 141 381 153 384
rect 95 375 153 381
rect 621 381 633 384
rect 667 412 679 415
rect 1121 415 1179 421
rect 1121 412 1133 415
rect 667 384 1133 412
rect 667 381 679 384
rect 621 375 679 381
rect 1121 381 1133 384
rect 1167 381 1179 415
rect 1121 375 1179 381
rect 1581 415 1639 421
rect 1581 381 1593 415
rect 1627 412 1639 415
rect 1719 415 1777 421
rect 1719 412 1731 415
rect 1627 384 1731 412
rect 1627 381 1639 384
rect 1581 375 1639 381
rect 1719 381 1731 384
rect 1765 381 1777 415
rect 1719 375 1777 381
rect 838 347 896 353
rect 838 313 850 347
rect 884 344 896 347
rect 955 347 1013 353
rect 955 344 967 347
rect 884 316 967 344
rect 884 313 896 316
rect 838 307 896 313
rect 955 313 967 316
rect 1001 344 1013 347
rect 1444 347 1502 353
rect 1444 344 1456 347
rect 1001 316 1456 344
rect 1001 313 1013 316
rect 955 307 1013 313
rect 1444 313 1456 316
rect 1490 313 1502 347
rect 1444 307 1502 313
rect 27 279 85 285
rect 27 245 39 279
rect 73 276 85 279
rect 200 279 258 285
rect 200 276 212 279
rect 73 248 212 276
rect 73 245 85 248
rect 27 239 85 245
rect 200 245 212 248
rect 246 276 258 279
rect 707 279 765 285
rect 707 276 719 279
rect 246 248 719 276
rect 246 245 258 248
rect 200 239 258 245
rect 707 245 719 248
rect 753 245 765 279
rect 707 239 765 245
rect 331 211 389 217
rect 331 177 343 211
rect 377 208 389 211
rect 448 211 506 217
rect 448 208 460 211
rect 377 180 460 208
rect 377 177 389 180
rect 331 171 389 177
rect 448 177 460 180
rect 494 208 506 211
rect 1308 211 1366 217
rect 1308 208 1320 211
rect 494 180 1320 208
rect 494 177 506 180
rect 448 171 506 177
rect 1308 177 1320 180
rect 1354 208 1366 211
rect 1530 211 1588 217
rect 1530 208 1542 211
rect 1354 180 1542 208
rect 1354 177 1366 180
rect 1308 171 1366 177
rect 1530 177 1542 180
rect 1576 177 1588 211
rect 1530 171 1588 177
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
