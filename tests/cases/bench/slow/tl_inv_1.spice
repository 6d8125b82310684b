* tl_inv_1 as a comparator at 1.2 V that charges 10 fF through 150 kOhm and empties it through 5 kOhm, so a
* rise reaches 1.2 V 1.65 ns after its input and a 1 ns train loses its rises
.subckt tl_inv_1 A Y PHI PHIB VGND
bout 0 Y i = v(A) < 1.2 ? (1.8 - v(Y)) / 1.5e5 : -v(Y) / 5e3
cout Y 0 10f
.ends
