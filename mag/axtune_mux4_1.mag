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
rect 111 47 141 131
rect 197 47 227 131
rect 417 47 447 131
rect 553 47 583 131
rect 637 47 667 131
rect 723 47 753 131
rect 943 47 973 131
rect 1079 47 1109 131
rect 1163 47 1193 131
rect 1258 47 1288 147
rect 1478 47 1508 147
rect 1614 47 1644 147
rect 1698 47 1728 147
rect 1793 47 1823 131
<< pmoshvt >>
rect 111 685 141 769
rect 197 685 227 769
rect 281 685 311 769
rect 417 685 447 769
rect 637 685 667 769
rect 723 685 753 769
rect 807 685 837 769
rect 943 685 973 769
rect 1163 685 1193 769
rect 1258 601 1288 769
rect 1342 601 1372 769
rect 1478 601 1508 769
rect 1698 601 1728 769
rect 1793 685 1823 769
<< ndiff >>
rect 1208 131 1258 147
rect 29 119 111 131
rect 29 85 41 119
rect 75 85 111 119
rect 29 47 111 85
rect 141 93 197 131
rect 141 59 152 93
rect 186 59 197 93
rect 141 47 197 59
rect 227 47 417 131
rect 447 119 553 131
rect 447 85 483 119
rect 517 85 553 119
rect 447 47 553 85
rect 583 47 637 131
rect 667 93 723 131
rect 667 59 678 93
rect 712 59 723 93
rect 667 47 723 59
rect 753 47 943 131
rect 973 119 1079 131
rect 973 85 1009 119
rect 1043 85 1079 119
rect 973 47 1079 85
rect 1109 47 1163 131
rect 1193 93 1258 131
rect 1193 59 1213 93
rect 1247 59 1258 93
rect 1193 47 1258 59
rect 1288 47 1478 147
rect 1508 135 1614 147
rect 1508 101 1544 135
rect 1578 101 1614 135
rect 1508 47 1614 101
rect 1644 47 1698 147
rect 1728 131 1778 147
rect 1728 93 1793 131
rect 1728 59 1748 93
rect 1782 59 1793 93
rect 1728 47 1793 59
rect 1823 119 1905 131
rect 1823 85 1859 119
rect 1893 85 1905 119
rect 1823 47 1905 85
<< pdiff >>
rect 29 731 111 769
rect 29 697 41 731
rect 75 697 111 731
rect 29 685 111 697
rect 141 757 197 769
rect 141 723 152 757
rect 186 723 197 757
rect 141 685 197 723
rect 227 685 281 769
rect 311 731 417 769
rect 311 697 347 731
rect 381 697 417 731
rect 311 685 417 697
rect 447 685 637 769
rect 667 757 723 769
rect 667 723 678 757
rect 712 723 723 757
rect 667 685 723 723
rect 753 685 807 769
rect 837 731 943 769
rect 837 697 873 731
rect 907 697 943 731
rect 837 685 943 697
rect 973 685 1163 769
rect 1193 757 1258 769
rect 1193 723 1213 757
rect 1247 723 1258 757
rect 1193 685 1258 723
rect 1208 601 1258 685
rect 1288 601 1342 769
rect 1372 715 1478 769
rect 1372 681 1408 715
rect 1442 681 1478 715
rect 1372 647 1478 681
rect 1372 613 1408 647
rect 1442 613 1478 647
rect 1372 601 1478 613
rect 1508 601 1698 769
rect 1728 757 1793 769
rect 1728 723 1748 757
rect 1782 723 1793 757
rect 1728 685 1793 723
rect 1823 731 1905 769
rect 1823 697 1859 731
rect 1893 697 1905 731
rect 1823 685 1905 697
rect 1728 601 1778 685
<< ndiffc >>
rect 41 85 75 119
rect 152 59 186 93
rect 483 85 517 119
rect 678 59 712 93
rect 1009 85 1043 119
rect 1213 59 1247 93
rect 1544 101 1578 135
rect 1748 59 1782 93
rect 1859 85 1893 119
<< pdiffc >>
rect 41 697 75 731
rect 152 723 186 757
rect 347 697 381 731
rect 678 723 712 757
rect 873 697 907 731
rect 1213 723 1247 757
rect 1408 681 1442 715
rect 1408 613 1442 647
rect 1748 723 1782 757
rect 1859 697 1893 731
<< poly >>
rect 111 769 141 795
rect 197 769 227 795
rect 281 769 311 795
rect 417 769 447 795
rect 637 769 667 795
rect 723 769 753 795
rect 807 769 837 795
rect 943 769 973 795
rect 1163 769 1193 795
rect 1258 769 1288 795
rect 1342 769 1372 795
rect 1478 769 1508 795
rect 1698 769 1728 795
rect 1793 769 1823 795
rect 111 371 141 685
rect 99 355 153 371
rect 99 321 109 355
rect 143 321 153 355
rect 99 305 153 321
rect 111 131 141 305
rect 197 235 227 685
rect 281 507 311 685
rect 417 643 447 685
rect 405 627 459 643
rect 405 593 415 627
rect 449 593 459 627
rect 405 577 459 593
rect 269 491 323 507
rect 269 457 279 491
rect 313 457 323 491
rect 269 441 323 457
rect 185 219 239 235
rect 185 185 195 219
rect 229 185 239 219
rect 185 169 239 185
rect 197 131 227 169
rect 417 131 447 577
rect 541 491 595 507
rect 541 457 551 491
rect 585 457 595 491
rect 541 441 595 457
rect 553 131 583 441
rect 637 371 667 685
rect 625 355 679 371
rect 625 321 635 355
rect 669 321 679 355
rect 625 305 679 321
rect 637 131 667 305
rect 723 235 753 685
rect 807 643 837 685
rect 795 627 849 643
rect 795 593 805 627
rect 839 593 849 627
rect 795 577 849 593
rect 943 507 973 685
rect 1067 627 1121 643
rect 1067 593 1077 627
rect 1111 593 1121 627
rect 1067 577 1121 593
rect 931 491 985 507
rect 931 457 941 491
rect 975 457 985 491
rect 931 441 985 457
rect 711 219 765 235
rect 711 185 721 219
rect 755 185 765 219
rect 711 169 765 185
rect 723 131 753 169
rect 943 131 973 441
rect 1079 131 1109 577
rect 1163 371 1193 685
rect 1258 507 1288 601
rect 1246 491 1300 507
rect 1246 457 1256 491
rect 1290 457 1300 491
rect 1246 441 1300 457
rect 1151 355 1205 371
rect 1151 321 1161 355
rect 1195 321 1205 355
rect 1151 305 1205 321
rect 1163 131 1193 305
rect 1258 147 1288 441
rect 1342 235 1372 601
rect 1478 303 1508 601
rect 1698 371 1728 601
rect 1793 371 1823 685
rect 1686 355 1835 371
rect 1686 321 1696 355
rect 1730 321 1791 355
rect 1825 321 1835 355
rect 1686 305 1835 321
rect 1466 287 1520 303
rect 1466 253 1476 287
rect 1510 253 1520 287
rect 1466 237 1520 253
rect 1330 219 1384 235
rect 1330 185 1340 219
rect 1374 185 1384 219
rect 1330 169 1384 185
rect 1478 147 1508 237
rect 1602 219 1656 235
rect 1602 185 1612 219
rect 1646 185 1656 219
rect 1602 169 1656 185
rect 1614 147 1644 169
rect 1698 147 1728 305
rect 1793 131 1823 305
rect 111 21 141 47
rect 197 21 227 47
rect 417 21 447 47
rect 553 21 583 47
rect 637 21 667 47
rect 723 21 753 47
rect 943 21 973 47
rect 1079 21 1109 47
rect 1163 21 1193 47
rect 1258 21 1288 47
rect 1478 21 1508 47
rect 1614 21 1644 47
rect 1698 21 1728 47
rect 1793 21 1823 47
<< polycont >>
rect 109 321 143 355
rect 415 593 449 627
rect 279 457 313 491
rect 195 185 229 219
rect 551 457 585 491
rect 635 321 669 355
rect 805 593 839 627
rect 1077 593 1111 627
rect 941 457 975 491
rect 721 185 755 219
rect 1256 457 1290 491
rect 1161 321 1195 355
rect 1696 321 1730 355
rect 1791 321 1825 355
rect 1476 253 1510 287
rect 1340 185 1374 219
rect 1612 185 1646 219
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
rect 152 757 186 799
rect 41 731 75 747
rect 678 757 712 799
rect 152 707 186 723
rect 347 731 381 747
rect 41 219 75 697
rect 1213 757 1247 799
rect 678 707 712 723
rect 873 731 907 747
rect 279 491 313 507
rect 279 441 313 457
rect 109 355 143 371
rect 109 305 143 321
rect 347 287 381 697
rect 1748 757 1782 799
rect 1213 707 1247 723
rect 1408 715 1442 731
rect 415 627 449 643
rect 415 577 449 593
rect 581 627 615 643
rect 581 577 615 593
rect 673 627 707 643
rect 673 577 707 593
rect 805 627 839 643
rect 805 577 839 593
rect 551 491 585 507
rect 551 441 585 457
rect 673 491 707 507
rect 673 441 707 457
rect 765 491 799 507
rect 765 441 799 457
rect 635 355 669 371
rect 635 305 669 321
rect 41 119 75 185
rect 195 219 229 235
rect 195 169 229 185
rect 483 119 517 253
rect 721 219 755 235
rect 873 219 907 697
rect 1748 707 1782 723
rect 1859 731 1893 747
rect 1408 647 1442 681
rect 1077 627 1111 643
rect 1077 577 1111 593
rect 941 491 975 507
rect 941 441 975 457
rect 1256 491 1290 507
rect 1256 441 1290 457
rect 1408 439 1442 613
rect 1859 491 1893 697
rect 1408 423 1443 439
rect 1408 389 1409 423
rect 1408 373 1443 389
rect 1133 355 1195 371
rect 1133 305 1195 321
rect 1476 287 1510 303
rect 1476 237 1510 253
rect 1340 219 1374 235
rect 721 169 755 185
rect 41 69 75 85
rect 152 93 186 109
rect 1009 119 1043 185
rect 1340 169 1374 185
rect 483 69 517 85
rect 678 93 712 109
rect 152 17 186 59
rect 1544 135 1578 389
rect 1685 355 1730 371
rect 1685 305 1730 321
rect 1791 355 1825 371
rect 1791 305 1825 321
rect 1612 219 1646 235
rect 1612 169 1646 185
rect 1009 69 1043 85
rect 1213 93 1247 109
rect 678 17 712 59
rect 1859 119 1893 457
rect 1544 85 1578 101
rect 1748 93 1782 109
rect 1213 17 1247 59
rect 1859 69 1893 85
rect 1748 17 1782 59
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
rect 279 457 313 491
rect 109 321 143 355
rect 415 593 449 627
rect 581 593 615 627
rect 673 593 707 627
rect 805 593 839 627
rect 551 457 585 491
rect 673 457 707 491
rect 765 457 799 491
rect 635 321 669 355
rect 347 253 381 287
rect 483 253 517 287
rect 41 185 75 219
rect 195 185 229 219
rect 721 185 755 219
rect 1077 593 1111 627
rect 941 457 975 491
rect 1256 457 1290 491
rect 1859 457 1893 491
rect 1409 389 1443 423
rect 1544 389 1578 423
rect 1133 321 1161 355
rect 1161 321 1167 355
rect 1476 253 1510 287
rect 873 185 907 219
rect 1009 185 1043 219
rect 1340 185 1374 219
rect 1685 321 1696 355
rect 1696 321 1719 355
rect 1791 321 1825 355
rect 1612 185 1646 219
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
rect 403 627 461 633
rect 403 593 415 627
rect 449 624 461 627
rect 569 627 627 633
rect 569 624 581 627
rect 449 596 581 624
rect 449 593 461 596
rect 403 587 461 593
rect 569 593 581 596
rect 615 593 627 627
rect 569 587 627 593
rect 661 627 719 633
rect 661 593 673 627
rect 707 624 719 627
rect 793 627 851 633
rect 793 624 805 627
rect 707 596 805 624
rect 707 593 719 596
rect 661 587 719 593
rect 793 593 805 596
rect 839 624 851 627
rect 1065 627 1123 633
rect 1065 624 1077 627
rect 839 596 1077 624
rect 839 593 851 596
rect 793 587 851 593
rect 1065 593 1077 596
rect 1111 593 1123 627
rect 1065 587 1123 593
rect 267 491 325 497
rect 267 457 279 491
rect 313 488 325 491
rect 539 491 597 497
rect 539 488 551 491
rect 313 460 551 488
rect 313 457 325 460
rect 267 451 325 457
rect 539 457 551 460
rect 585 488 597 491
rect 661 491 719 497
rect 661 488 673 491
rect 585 460 673 488
rect 585 457 597 460
rect 539 451 597 457
rect 661 457 673 460
rect 707 457 719 491
rect 661 451 719 457
rect 753 491 811 497
rect 753 457 765 491
rect 799 488 811 491
rect 929 491 987 497
rect 929 488 941 491
rect 799 460 941 488
rect 799 457 811 460
rect 753 451 811 457
rect 929 457 941 460
rect 975 457 987 491
rect 929 451 987 457
rect 1244 491 1302 497
rect 1244 457 1256 491
rect 1290 488 1302 491
rect 1847 491 1905 497
rect 1847 488 1859 491
rect 1290 460 1859 488
rect 1290 457 1302 460
rect 1244 451 1302 457
rect 1847 457 1859 460
rect 1893 457 1905 491
rect 1847 451 1905 457
rect 1397 423 1455 429
rect 1397 389 1409 423
rect 1443 420 1455 423
rect 1532 423 1590 429
rect 1532 420 1544 423
rect 1443 392 1544 420
rect 1443 389 1455 392
rect 1397 383 1455 389
rect 1532 389 1544 392
rect 1578 389 1590 423
rect 1532 383 1590 389
rect 97 355 155 361
rect 97 321 109 355
rect 143 352 155 355
rect 623 355 681 361
rect 623 352 635 355
rect 143 324 635 352
rect 143 321 155 324
rect 97 315 155 321
rect 623 321 635 324
rect 669 352 681 355
rect 1121 355 1179 361
rect 1121 352 1133 355
rect 669 324 1133 352
rect 669 321 681 324
rect 623 315 681 321
rect 1121 321 1133 324
rect 1167 321 1179 355
rect 1121 315 1179 321
rect 1673 355 1731 361
rect 1673 321 1685 355
rect 1719 352 1731 355
rect 1779 355 1837 361
rect 1779 352 1791 355
rect 1719 324 1791 352
rect 1719 321 1731 324
rect 1673 315 1731 321
rect 1779 321 1791 324
rect 1825 321 1837 355
rect 1779 315 1837 321
rect 335 287 393 293
rect 335 253 347 287
rect 381 284 393 287
rect 471 287 529 293
rect 471 284 483 287
rect 381 256 483 284
rect 381 253 393 256
rect 335 247 393 253
rect 471 253 483 256
rect 517 284 529 287
rect 1464 287 1522 293
rect 1464 284 1476 287
rect 517 256 1476 284
rect 517 253 529 256
rect 471 247 529 253
rect 1464 253 1476 256
rect 1510 253 1522 287
rect 1464 247 1522 253
rect 29 219 87 225
rect 29 185 41 219
rect 75 216 87 219
rect 183 219 241 225
rect 183 216 195 219
rect 75 188 195 216
rect 75 185 87 188
rect 29 179 87 185
rect 183 185 195 188
rect 229 216 241 219
rect 709 219 767 225
rect 709 216 721 219
rect 229 188 721 216
rect 229 185 241 188
rect 183 179 241 185
rect 709 185 721 188
rect 755 185 767 219
rect 709 179 767 185
rect 861 219 919 225
rect 861 185 873 219
rect 907 216 919 219
rect 997 219 1055 225
rect 997 216 1009 219
rect 907 188 1009 216
rect 907 185 919 188
rect 861 179 919 185
rect 997 185 1009 188
rect 1043 216 1055 219
rect 1328 219 1386 225
rect 1328 216 1340 219
rect 1043 188 1340 216
rect 1043 185 1055 188
rect 997 179 1055 185
rect 1328 185 1340 188
rect 1374 216 1386 219
rect 1600 219 1658 225
rect 1600 216 1612 219
rect 1374 188 1612 216
rect 1374 185 1386 188
rect 1328 179 1386 185
rect 1600 185 1612 188
rect 1646 185 1658 219
rect 1600 179 1658 185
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
flabel locali 581 627 615 643 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel locali 673 491 707 507 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel locali 765 491 799 507 0 FreeSans 1 0 0 0 A2
port 3 nsew signal input
flabel locali 673 627 707 643 0 FreeSans 1 0 0 0 A3
port 4 nsew signal input
flabel locali 1133 355 1167 371 0 FreeSans 1 0 0 0 S0
port 5 nsew signal input
flabel locali 1685 355 1719 371 0 FreeSans 1 0 0 0 S1
port 6 nsew signal input
flabel metal1 0 -48 1932 48 0 FreeSans 1 0 0 0 VGND
port 7 nsew ground bidirectional
flabel pwell 949 17 983 51 0 FreeSans 1 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell 949 799 983 833 0 FreeSans 1 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 0 768 1932 864 0 FreeSans 1 0 0 0 VPWR
port 10 nsew power bidirectional
flabel locali 1409 423 1443 439 0 FreeSans 1 0 0 0 X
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
