magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 1234 854
<< pwell >>
rect 0 0 1196 408
<< ndiff >>
rect 38 266 90 350
rect 120 266 185 350
rect 135 350 185 396
rect 215 266 269 396
rect 299 266 314 396
rect 314 48 366 396
rect 396 48 450 396
rect 480 48 534 396
rect 564 48 618 396
rect 648 48 702 396
rect 732 48 786 396
rect 816 48 870 396
rect 900 48 954 396
rect 984 48 1038 396
rect 1068 48 1124 396
<< scnmos >>
rect 90 266 120 350
rect 185 266 215 396
rect 269 266 299 396
rect 366 48 396 396
rect 450 48 480 396
rect 534 48 564 396
rect 618 48 648 396
rect 702 48 732 396
rect 786 48 816 396
rect 870 48 900 396
rect 954 48 984 396
rect 1038 48 1068 396
<< pdiff >>
rect 133 524 185 708
rect 215 524 269 708
rect 299 524 351 708
<< scpmos >>
rect 185 524 215 708
rect 269 524 299 708
<< poly >>
rect 90 350 120 376
rect 90 244 120 266
rect 78 178 132 244
rect 185 240 215 266
rect 185 396 215 524
rect 185 708 215 723
rect 37 723 215 753
rect 37 674 91 753
rect 269 240 299 266
rect 269 396 299 524
rect 269 708 299 723
rect 269 723 444 753
rect 390 674 444 753
rect 366 22 396 48
rect 450 22 480 48
rect 534 22 564 48
rect 618 22 648 48
rect 702 22 732 48
rect 786 22 816 48
rect 870 22 900 48
rect 954 22 984 48
rect 1038 22 1068 48
rect 366 396 396 418
rect 450 396 480 418
rect 534 396 564 418
rect 618 396 648 418
rect 702 396 732 418
rect 786 396 816 418
rect 870 396 900 418
rect 954 396 984 418
rect 1038 396 1068 418
rect 366 418 1068 484
<< ndiffc >>
rect 46 291 80 325
rect 141 291 175 325
rect 322 67 356 101
rect 322 135 356 169
rect 322 203 356 237
rect 322 271 356 305
rect 322 339 356 373
rect 490 67 524 101
rect 490 135 524 169
rect 490 203 524 237
rect 490 271 524 305
rect 490 339 524 373
rect 658 67 692 101
rect 658 135 692 169
rect 658 203 692 237
rect 658 271 692 305
rect 658 339 692 373
rect 826 67 860 101
rect 826 135 860 169
rect 826 203 860 237
rect 826 271 860 305
rect 826 339 860 373
rect 994 67 1028 101
rect 994 135 1028 169
rect 994 203 1028 237
rect 994 271 1028 305
rect 994 339 1028 373
rect 406 56 440 90
rect 406 124 440 158
rect 406 192 440 226
rect 406 260 440 294
rect 406 328 440 362
rect 574 56 608 90
rect 574 124 608 158
rect 574 192 608 226
rect 574 260 608 294
rect 574 328 608 362
rect 742 56 776 90
rect 742 124 776 158
rect 742 192 776 226
rect 742 260 776 294
rect 742 328 776 362
rect 910 56 944 90
rect 910 124 944 158
rect 910 192 944 226
rect 910 260 944 294
rect 910 328 944 362
rect 1078 56 1112 90
rect 1078 124 1112 158
rect 1078 192 1112 226
rect 1078 260 1112 294
rect 1078 328 1112 362
<< pdiffc >>
rect 141 548 175 582
rect 141 640 175 674
rect 225 548 259 582
rect 225 640 259 674
rect 309 548 343 582
rect 309 640 343 674
<< polycont >>
rect 88 194 122 228
rect 574 434 608 468
rect 910 434 944 468
rect 47 690 81 724
rect 400 690 434 724
<< locali >>
rect 0 -17 1196 17
rect 0 799 1196 833
rect 406 -17 440 378
rect 574 -17 608 378
rect 742 -17 776 378
rect 910 -17 944 378
rect 1078 -17 1112 378
rect 322 51 356 484
rect 490 51 524 484
rect 658 51 692 484
rect 826 51 860 484
rect 994 51 1028 484
rect 322 418 1028 484
rect 72 194 175 228
rect 141 194 175 484
rect 141 418 259 484
rect 213 418 259 690
rect 46 275 80 552
rect 46 518 175 552
rect 141 518 175 833
rect 309 532 343 833
rect 29 612 63 740
rect 29 674 81 740
rect 397 561 434 740
<< viali >>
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
<< metal1 >>
rect 0 -48 1196 48
rect 0 416 1196 468
rect 0 768 1196 864
<< labels >>
flabel locali s 29 629 63 731 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 397 629 431 731 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 213 493 247 595 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
rlabel locali s 700 440 720 460 0 X
flabel metal1 s 0 768 1196 864 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional abutment
flabel nwell s 600 600 640 640 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional
flabel metal1 s 0 -48 1196 48 0 FreeSans 200 0 0 0 PHIB
port 5 nsew ground bidirectional abutment
flabel metal1 s 0 416 1196 468 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 40 100 80 140 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 816
string MASKHINTS_STDCELL 0 0 1196 816
string MASKHINTS_NSDM 0 0 1196 476
string MASKHINTS_PSDM 0 476 1196 816
string LEFclass CORE
string LEFsite tolas
string LEFsymmetry X Y
<< end >>
