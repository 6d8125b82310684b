magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 866 854
<< pwell >>
rect 0 0 828 408
<< ndiff >>
rect 27 48 81 396
rect 111 48 165 396
rect 195 48 249 396
rect 279 48 333 396
rect 363 48 417 396
rect 447 48 501 396
rect 531 48 585 312
rect 531 312 633 396
rect 663 312 717 396
rect 747 312 801 396
<< scnmos >>
rect 81 48 111 396
rect 165 48 195 396
rect 249 48 279 396
rect 333 48 363 396
rect 417 48 447 396
rect 501 48 531 396
rect 633 312 663 396
rect 717 312 747 396
<< pdiff >>
rect 663 512 717 696
rect 747 512 801 696
<< scpmos >>
rect 717 512 747 696
<< poly >>
rect 81 22 111 48
rect 165 22 195 48
rect 249 22 279 48
rect 333 22 363 48
rect 417 22 447 48
rect 501 22 531 48
rect 81 396 111 418
rect 165 396 195 418
rect 249 396 279 418
rect 333 396 363 418
rect 417 396 447 418
rect 501 396 531 418
rect 81 418 531 484
rect 633 286 663 312
rect 633 396 663 494
rect 618 464 747 494
rect 618 494 648 579
rect 571 579 648 645
rect 717 494 747 512
rect 717 696 747 722
rect 717 396 747 422
rect 717 244 747 312
rect 708 178 762 244
<< ndiffc >>
rect 37 67 71 101
rect 37 135 71 169
rect 37 203 71 237
rect 37 271 71 305
rect 37 339 71 373
rect 121 56 155 90
rect 121 124 155 158
rect 121 192 155 226
rect 121 260 155 294
rect 121 328 155 362
rect 205 67 239 101
rect 205 135 239 169
rect 205 203 239 237
rect 205 271 239 305
rect 205 339 239 373
rect 289 56 323 90
rect 289 124 323 158
rect 289 192 323 226
rect 289 260 323 294
rect 289 328 323 362
rect 373 67 407 101
rect 373 135 407 169
rect 373 203 407 237
rect 373 271 407 305
rect 373 339 407 373
rect 457 56 491 90
rect 457 124 491 158
rect 457 192 491 226
rect 457 260 491 294
rect 457 328 491 362
rect 541 67 575 101
rect 541 135 575 169
rect 541 203 575 237
rect 541 271 575 305
rect 541 339 575 373
rect 673 337 707 371
rect 757 337 791 371
<< pdiffc >>
rect 673 529 707 563
rect 673 645 707 679
rect 757 529 791 563
rect 757 645 791 679
<< polycont >>
rect 457 434 491 468
rect 581 595 615 629
rect 718 194 752 228
<< locali >>
rect 0 -17 828 17
rect 0 799 828 833
rect 121 -17 155 378
rect 289 -17 323 378
rect 457 -17 491 378
rect 37 51 71 484
rect 205 51 239 484
rect 373 51 407 484
rect 541 51 575 484
rect 37 418 575 484
rect 673 178 707 696
rect 673 178 762 244
rect 757 321 791 833
rect 581 518 615 731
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
flabel locali s 581 561 615 663 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 673 493 707 595 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
rlabel locali s 508 440 528 460 0 X
flabel metal1 s 0 768 828 864 0 FreeSans 200 0 0 0 PHI
port 3 nsew power bidirectional abutment
flabel nwell s 200 600 240 640 0 FreeSans 200 0 0 0 PHI
port 3 nsew power bidirectional
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 PHIB
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 416 828 468 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 40 100 80 140 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 816
string MASKHINTS_STDCELL 0 0 828 816
string MASKHINTS_NSDM 0 0 828 476
string MASKHINTS_PSDM 0 476 828 816
string LEFclass CORE
string LEFsite tolas
string LEFsymmetry X Y
<< end >>
