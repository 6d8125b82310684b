magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 222 854
<< pwell >>
rect 0 0 184 408
<< ndiff >>
rect 30 120 100 300
<< pdiff >>
rect 30 560 100 740
<< locali >>
rect 121 153 155 255
<< metal1 >>
rect 0 -48 184 48
rect 0 416 184 468
rect 0 768 184 864
<< labels >>
flabel locali s 121 153 155 187 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 768 184 864 0 FreeSans 200 0 0 0 PHI
port 2 nsew power bidirectional abutment
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 PHIB
port 3 nsew ground bidirectional abutment
flabel metal1 s 0 416 184 468 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 816
string MASKHINTS_STDCELL 0 0 184 816
string LEFclass CORE
string LEFsite tolas
<< end >>
