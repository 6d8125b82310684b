magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 590 854
<< pwell >>
rect 0 0 552 408
<< ndiff >>
rect 95 312 173 396
rect 203 312 270 396
rect 218 48 270 312
rect 300 48 354 396
rect 384 48 438 396
rect 468 48 520 396
<< scnmos >>
rect 173 312 203 396
rect 270 48 300 396
rect 354 48 384 396
rect 438 48 468 396
<< pdiff >>
rect 218 524 270 708
rect 300 524 352 708
<< scpmos >>
rect 270 524 300 708
<< poly >>
rect 173 286 203 312
rect 173 396 203 418
rect 161 418 215 484
rect 270 22 300 48
rect 270 396 300 524
rect 270 708 300 723
rect 354 22 384 48
rect 438 22 468 48
rect 354 396 384 418
rect 438 396 468 418
rect 354 418 468 484
rect 37 674 91 753
rect 37 723 300 753
<< ndiffc >>
rect 103 337 137 371
rect 226 67 260 101
rect 226 135 260 169
rect 226 203 260 237
rect 226 271 260 305
rect 226 339 260 373
rect 310 67 344 101
rect 310 135 344 169
rect 310 203 344 237
rect 310 271 344 305
rect 310 339 344 373
rect 394 56 428 90
rect 394 124 428 158
rect 394 192 428 226
rect 394 260 428 294
rect 394 328 428 362
rect 478 67 512 101
rect 478 135 512 169
rect 478 203 512 237
rect 478 271 512 305
rect 478 339 512 373
<< pdiffc >>
rect 226 548 260 582
rect 226 640 260 674
rect 310 548 344 582
rect 310 640 344 674
<< polycont >>
rect 171 434 205 468
rect 394 434 428 468
rect 47 690 81 724
<< locali >>
rect 0 -17 552 17
rect 0 799 552 833
rect 394 -17 428 378
rect 310 51 344 484
rect 310 418 512 484
rect 478 51 512 484
rect 226 51 260 690
rect 213 484 260 595
rect 171 418 260 484
rect 103 321 137 586
rect 103 552 179 586
rect 145 552 179 833
rect 310 532 344 833
rect 29 612 63 740
rect 29 674 81 740
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
<< metal1 >>
rect 0 -48 552 48
rect 0 416 552 468
rect 0 768 552 864
<< labels >>
flabel locali s 29 629 63 731 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 493 247 595 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
rlabel locali s 400 440 420 460 0 X
flabel metal1 s 0 768 552 864 0 FreeSans 200 0 0 0 PHI
port 3 nsew power bidirectional abutment
flabel nwell s 400 600 440 640 0 FreeSans 200 0 0 0 PHI
port 3 nsew power bidirectional
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 PHIB
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 416 552 468 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 40 100 80 140 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 816
string MASKHINTS_STDCELL 0 0 552 816
string MASKHINTS_NSDM 0 0 552 476
string MASKHINTS_PSDM 0 476 552 816
string LEFclass CORE
string LEFsite tolas
string LEFsymmetry X Y
<< end >>
