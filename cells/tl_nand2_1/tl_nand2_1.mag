magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 866 854
<< pwell >>
rect 0 0 828 408
<< ndiff >>
rect 95 312 173 396
rect 203 312 270 396
rect 218 48 270 312
rect 300 48 354 396
rect 384 48 438 396
rect 468 48 522 396
rect 552 48 606 396
rect 636 48 690 396
rect 720 48 774 396
<< scnmos >>
rect 173 312 203 396
rect 270 48 300 396
rect 354 48 384 396
rect 438 48 468 396
rect 522 48 552 396
rect 606 48 636 396
rect 690 48 720 396
<< pdiff >>
rect 218 524 270 708
rect 300 524 354 708
rect 384 524 436 708
<< scpmos >>
rect 270 524 300 708
rect 354 524 384 708
<< poly >>
rect 173 286 203 312
rect 173 396 203 418
rect 161 418 215 484
rect 270 22 300 48
rect 354 22 384 48
rect 438 22 468 48
rect 522 22 552 48
rect 606 22 636 48
rect 690 22 720 48
rect 270 396 300 524
rect 270 708 300 723
rect 37 723 300 753
rect 37 674 91 753
rect 354 396 384 524
rect 354 708 384 723
rect 354 723 533 753
rect 479 674 533 753
rect 438 396 468 418
rect 522 396 552 418
rect 606 396 636 418
rect 690 396 720 418
rect 438 418 720 484
<< ndiffc >>
rect 103 337 137 371
rect 226 67 260 101
rect 226 135 260 169
rect 226 203 260 237
rect 226 271 260 305
rect 226 339 260 373
rect 394 67 428 101
rect 394 135 428 169
rect 394 203 428 237
rect 394 271 428 305
rect 394 339 428 373
rect 562 67 596 101
rect 562 135 596 169
rect 562 203 596 237
rect 562 271 596 305
rect 562 339 596 373
rect 730 67 764 101
rect 730 135 764 169
rect 730 203 764 237
rect 730 271 764 305
rect 730 339 764 373
rect 478 56 512 90
rect 478 124 512 158
rect 478 192 512 226
rect 478 260 512 294
rect 478 328 512 362
rect 646 56 680 90
rect 646 124 680 158
rect 646 192 680 226
rect 646 260 680 294
rect 646 328 680 362
<< pdiffc >>
rect 226 548 260 582
rect 226 640 260 674
rect 310 548 344 582
rect 310 640 344 674
rect 394 548 428 582
rect 394 640 428 674
<< polycont >>
rect 171 434 205 468
rect 47 690 81 724
rect 489 690 523 724
rect 562 434 596 468
<< locali >>
rect 0 -17 828 17
rect 0 799 828 833
rect 478 -17 512 378
rect 646 -17 680 378
rect 394 51 428 484
rect 562 51 596 484
rect 730 51 764 484
rect 394 418 764 484
rect 226 51 260 484
rect 171 418 344 484
rect 305 418 344 690
rect 226 532 260 833
rect 103 321 137 586
rect 103 552 179 586
rect 145 552 179 833
rect 394 532 428 833
rect 29 612 63 740
rect 29 674 81 740
rect 489 612 523 740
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
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
<< metal1 >>
rect 0 -48 828 48
rect 0 416 828 468
rect 0 768 828 864
<< labels >>
flabel locali s 29 629 63 731 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 489 629 523 731 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 305 493 339 595 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
rlabel locali s 600 440 620 460 0 X
flabel metal1 s 0 768 828 864 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional abutment
flabel nwell s 600 600 640 640 0 FreeSans 200 0 0 0 PHI
port 4 nsew power bidirectional
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 PHIB
port 5 nsew ground bidirectional abutment
flabel metal1 s 0 416 828 468 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 40 100 80 140 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 816
string MASKHINTS_STDCELL 0 0 828 816
string MASKHINTS_NSDM 0 0 828 476
string MASKHINTS_PSDM 0 476 828 816
string LEFclass CORE
string LEFsite tolas
string LEFsymmetry X Y
<< end >>
