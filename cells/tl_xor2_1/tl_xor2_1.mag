magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 2522 854
<< pwell >>
rect 0 0 2484 408
<< ndiff >>
rect 27 48 81 396
rect 111 48 165 396
rect 195 48 249 396
rect 279 48 333 396
rect 363 48 417 396
rect 447 48 501 396
rect 561 312 867 396
rect 939 248 1287 396
rect 1287 312 1386 396
rect 1440 48 1494 396
rect 1524 48 1578 396
rect 1608 48 1662 396
rect 1692 48 1746 396
rect 1776 48 1830 396
rect 1860 48 1914 396
rect 1944 48 1998 396
rect 2028 48 2082 396
rect 2112 48 2166 396
rect 2196 48 2250 396
rect 2280 48 2334 396
rect 2364 48 2418 396
<< scnmos >>
rect 81 48 111 396
rect 165 48 195 396
rect 249 48 279 396
rect 333 48 363 396
rect 417 48 447 396
rect 615 312 645 396
rect 699 312 729 396
rect 783 312 813 396
rect 993 248 1023 396
rect 1077 248 1107 396
rect 1203 248 1233 396
rect 1302 312 1332 396
rect 1494 48 1524 396
rect 1578 48 1608 396
rect 1662 48 1692 396
rect 1746 48 1776 396
rect 1830 48 1860 396
rect 1914 48 1944 396
rect 1998 48 2028 396
rect 2082 48 2112 396
rect 2166 48 2196 396
rect 2250 48 2280 396
rect 2334 48 2364 396
<< pdiff >>
rect 645 512 867 680
rect 939 512 1287 764
<< scpmos >>
rect 699 512 729 680
rect 783 512 813 680
rect 993 512 1023 764
rect 1077 512 1107 764
rect 1203 512 1233 764
<< poly >>
rect 81 22 111 48
rect 81 396 111 418
rect 165 22 195 48
rect 165 396 195 418
rect 249 22 279 48
rect 249 396 279 418
rect 333 22 363 48
rect 333 396 363 418
rect 417 22 447 48
rect 417 396 447 418
rect 81 418 447 484
rect 1494 22 1524 48
rect 1494 396 1524 418
rect 1578 22 1608 48
rect 1578 396 1608 418
rect 1662 22 1692 48
rect 1662 396 1692 418
rect 1746 22 1776 48
rect 1746 396 1776 418
rect 1830 22 1860 48
rect 1830 396 1860 418
rect 1914 22 1944 48
rect 1914 396 1944 418
rect 1998 22 2028 48
rect 1998 396 2028 418
rect 2082 22 2112 48
rect 2082 396 2112 418
rect 2166 22 2196 48
rect 2166 396 2196 418
rect 2250 22 2280 48
rect 2250 396 2280 418
rect 2334 22 2364 48
rect 2334 396 2364 418
rect 1494 418 2364 484
rect 615 224 645 422
rect 603 224 657 290
rect 699 21 729 706
rect 783 99 813 706
rect 1203 21 1233 790
rect 1077 99 1107 790
rect 699 21 1233 51
rect 783 99 1107 129
rect 855 185 909 251
rect 909 201 1023 231
rect 993 201 1023 790
rect 951 93 1005 159
rect 1149 21 1203 170
rect 1302 224 1332 422
rect 1302 224 1386 290
<< ndiffc >>
rect 121 67 155 101
rect 121 135 155 169
rect 121 203 155 237
rect 121 271 155 305
rect 121 339 155 373
rect 289 67 323 101
rect 289 135 323 169
rect 289 203 323 237
rect 289 271 323 305
rect 289 339 323 373
rect 457 67 491 101
rect 457 135 491 169
rect 457 203 491 237
rect 457 271 491 305
rect 457 339 491 373
rect 37 67 71 101
rect 37 135 71 169
rect 37 203 71 237
rect 37 271 71 305
rect 37 339 71 373
rect 205 56 239 90
rect 205 124 239 158
rect 205 192 239 226
rect 205 260 239 294
rect 205 328 239 362
rect 373 56 407 90
rect 373 124 407 158
rect 373 192 407 226
rect 373 260 407 294
rect 373 328 407 362
rect 1450 67 1484 101
rect 1450 135 1484 169
rect 1450 203 1484 237
rect 1450 271 1484 305
rect 1450 339 1484 373
rect 1618 67 1652 101
rect 1618 135 1652 169
rect 1618 203 1652 237
rect 1618 271 1652 305
rect 1618 339 1652 373
rect 1786 67 1820 101
rect 1786 135 1820 169
rect 1786 203 1820 237
rect 1786 271 1820 305
rect 1786 339 1820 373
rect 1954 67 1988 101
rect 1954 135 1988 169
rect 1954 203 1988 237
rect 1954 271 1988 305
rect 1954 339 1988 373
rect 2122 67 2156 101
rect 2122 135 2156 169
rect 2122 203 2156 237
rect 2122 271 2156 305
rect 2122 339 2156 373
rect 2290 67 2324 101
rect 2290 135 2324 169
rect 2290 203 2324 237
rect 2290 271 2324 305
rect 2290 339 2324 373
rect 1534 56 1568 90
rect 1534 124 1568 158
rect 1534 192 1568 226
rect 1534 260 1568 294
rect 1534 328 1568 362
rect 1702 56 1736 90
rect 1702 124 1736 158
rect 1702 192 1736 226
rect 1702 260 1736 294
rect 1702 328 1736 362
rect 1870 56 1904 90
rect 1870 124 1904 158
rect 1870 192 1904 226
rect 1870 260 1904 294
rect 1870 328 1904 362
rect 2038 56 2072 90
rect 2038 124 2072 158
rect 2038 192 2072 226
rect 2038 260 2072 294
rect 2038 328 2072 362
rect 2206 56 2240 90
rect 2206 124 2240 158
rect 2206 192 2240 226
rect 2206 260 2240 294
rect 2206 328 2240 362
rect 2374 67 2408 101
rect 2374 135 2408 169
rect 2374 203 2408 237
rect 2374 271 2408 305
rect 2374 339 2408 373
rect 571 330 605 364
rect 655 330 689 364
rect 739 330 773 364
rect 823 330 857 364
rect 949 262 983 296
rect 949 330 983 364
rect 1033 262 1067 296
rect 1033 330 1067 364
rect 1243 262 1277 296
rect 1243 330 1277 364
rect 1342 330 1376 364
<< pdiffc >>
rect 655 566 689 600
rect 655 634 689 668
rect 823 566 857 600
rect 823 634 857 668
rect 949 566 983 600
rect 949 634 983 668
rect 949 702 983 736
rect 1033 566 1067 600
rect 1033 634 1067 668
rect 1033 702 1067 736
rect 1138 566 1172 600
rect 1138 634 1172 668
rect 1138 702 1172 736
rect 1243 566 1277 600
rect 1243 634 1277 668
rect 1243 702 1277 736
<< polycont >>
rect 205 434 239 468
rect 1534 434 1568 468
rect 1870 434 1904 468
rect 2206 434 2240 468
rect 613 240 647 274
rect 865 201 899 235
rect 961 109 995 143
rect 1159 120 1193 154
rect 1342 240 1376 274
<< locali >>
rect 121 51 155 484
rect 289 51 323 484
rect 457 51 491 484
rect 37 -17 71 389
rect 205 -17 239 378
rect 373 -17 407 378
rect 121 418 491 484
rect 1450 51 1484 484
rect 1618 51 1652 484
rect 1786 51 1820 484
rect 1954 51 1988 484
rect 2122 51 2156 484
rect 2290 51 2324 484
rect 1534 -17 1568 378
rect 1702 -17 1736 378
rect 1870 -17 1904 378
rect 2038 -17 2072 378
rect 2206 -17 2240 378
rect 2374 -17 2408 389
rect 1450 418 2324 484
rect 0 -17 2484 17
rect 0 799 2484 833
rect 571 314 605 833
rect 655 240 689 448
rect 597 240 689 274
rect 655 414 857 448
rect 823 201 857 684
rect 823 201 915 235
rect 655 550 689 833
rect 739 51 773 380
rect 457 51 773 85
rect 949 85 995 187
rect 949 246 983 752
rect 949 414 1277 448
rect 1243 240 1277 448
rect 1033 51 1067 380
rect 1033 51 1484 85
rect 1143 120 1209 154
rect 1133 120 1167 255
rect 1133 120 1209 154
rect 1033 482 1067 752
rect 1243 482 1277 752
rect 1033 482 1277 516
rect 1138 550 1172 833
rect 1243 240 1392 274
rect 1342 314 1376 833
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
rect 121 -17 155 17
rect 121 799 155 833
rect 213 -17 247 17
rect 213 799 247 833
rect 305 -17 339 17
rect 305 799 339 833
rect 397 -17 431 17
rect 397 799 431 833
rect 489 -17 523 17
rect 489 799 523 833
rect 581 -17 615 17
rect 581 799 615 833
rect 673 -17 707 17
rect 673 799 707 833
rect 765 -17 799 17
rect 765 799 799 833
rect 857 -17 891 17
rect 857 799 891 833
rect 949 -17 983 17
rect 949 799 983 833
rect 1041 -17 1075 17
rect 1041 799 1075 833
rect 1133 -17 1167 17
rect 1133 799 1167 833
rect 1225 -17 1259 17
rect 1225 799 1259 833
rect 1317 -17 1351 17
rect 1317 799 1351 833
rect 1409 -17 1443 17
rect 1409 799 1443 833
rect 1501 -17 1535 17
rect 1501 799 1535 833
rect 1593 -17 1627 17
rect 1593 799 1627 833
rect 1685 -17 1719 17
rect 1685 799 1719 833
rect 1777 -17 1811 17
rect 1777 799 1811 833
rect 1869 -17 1903 17
rect 1869 799 1903 833
rect 1961 -17 1995 17
rect 1961 799 1995 833
rect 2053 -17 2087 17
rect 2053 799 2087 833
rect 2145 -17 2179 17
rect 2145 799 2179 833
rect 2237 -17 2271 17
rect 2237 799 2271 833
rect 2329 -17 2363 17
rect 2329 799 2363 833
rect 2421 -17 2455 17
rect 2421 799 2455 833
<< metal1 >>
rect 0 -48 2484 48
rect 0 416 2484 468
rect 0 768 2484 864
<< labels >>
flabel locali s 1133 153 1167 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 949 85 983 187 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 949 493 983 595 0 FreeSans 200 0 0 0 X
port 3 nsew signal output
rlabel locali s 823 418 843 438 0 N
rlabel locali s 121 440 141 460 0 X1
rlabel locali s 1450 440 1470 460 0 X2
flabel metal1 s 0 768 2484 864 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional abutment
flabel nwell s 1000 780 1040 820 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional
flabel metal1 s 0 -48 2484 48 0 FreeSans 200 0 0 0 PHIB
port 5 nsew ground bidirectional abutment
flabel metal1 s 0 416 2484 468 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 40 100 80 140 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2484 816
string MASKHINTS_STDCELL 0 0 2484 816
string MASKHINTS_NSDM 0 0 2484 476
string MASKHINTS_PSDM 0 476 2484 816
string LEFclass CORE
string LEFsite tolas
string LEFsymmetry X Y
<< end >>
