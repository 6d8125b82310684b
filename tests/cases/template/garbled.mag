magic
tech sky130A
magscale 1 2
timestamp 1766100000
<< nwell >>
rect -38 476 222 854
<<<<<<< HEAD
rect 0 0 184 408
=======
rect 0 0 184 400
>>>>>>> fill
<< metal1 >>
rect 0 -48 184 48
<< end >>
