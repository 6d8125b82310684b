magic
tech sky130A
timestamp 1766100000
<< nwell >>
rect -19 238 65 427
<< pwell >>
rect 0 0 46 204
<< metal1 >>
rect 0 384 46 432
rect 0 208 46 234
rect 0 -24 46 24
<< labels >>
flabel metal1 s 0 384 46 432 0 FreeSans 100 0 0 0 PHI
port 1 nsew power bidirectional abutment
flabel metal1 s 0 -24 46 24 0 FreeSans 100 0 0 0 PHIB
port 2 nsew ground bidirectional abutment
flabel metal1 s 0 208 46 234 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 46 408
string MASKHINTS_STDCELL 0 0 46 408
<< end >>
