* tl_inv_1 as a comparator at 1.2 V that charges 10 fF through 10 kOhm and empties it through 5 kOhm
.subckt tl_inv_1 A Y PHI PHIB VGND
bout 0 Y i = v(A) < 1.2 ? (1.8 - v(Y)) / 1e4 : -v(Y) / 5e3
cout Y 0 10f
.ends
