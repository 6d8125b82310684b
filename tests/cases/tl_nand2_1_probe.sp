* tl_nand2_1 probe: 6.1 worst input levels, 7.1 swing at 100 MHz, and delays in the 6.3 fixture

* models, temperature, the cell under test and the width lists come from the run folder
.include probe_setup.spice

.param vdd=1.8 fx=100e6 fc={4*fx} ts={1/fx}

* static supplies
vphi phi 0 {vdd}
vphib phib 0 0
vgnd vgnd 0 0

* worst input levels of another Tolas output: each ordered pair of vectors AB, from the settled
* first vector, the second entered at 1 ns and held 10 ns, with four tl_inv_1 loads
va00_01 a00_01 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vb00_01 b00_01 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xw00_01 a00_01 b00_01 y00_01 phi phib vgnd probe_nand2
xw00_01l1 y00_01 y00_01l1 phi phib vgnd probe_load
xw00_01l2 y00_01 y00_01l2 phi phib vgnd probe_load
xw00_01l3 y00_01 y00_01l3 phi phib vgnd probe_load
xw00_01l4 y00_01 y00_01l4 phi phib vgnd probe_load
va00_10 a00_10 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vb00_10 b00_10 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xw00_10 a00_10 b00_10 y00_10 phi phib vgnd probe_nand2
xw00_10l1 y00_10 y00_10l1 phi phib vgnd probe_load
xw00_10l2 y00_10 y00_10l2 phi phib vgnd probe_load
xw00_10l3 y00_10 y00_10l3 phi phib vgnd probe_load
xw00_10l4 y00_10 y00_10l4 phi phib vgnd probe_load
va00_11 a00_11 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vb00_11 b00_11 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xw00_11 a00_11 b00_11 y00_11 phi phib vgnd probe_nand2
xw00_11l1 y00_11 y00_11l1 phi phib vgnd probe_load
xw00_11l2 y00_11 y00_11l2 phi phib vgnd probe_load
xw00_11l3 y00_11 y00_11l3 phi phib vgnd probe_load
xw00_11l4 y00_11 y00_11l4 phi phib vgnd probe_load
va01_00 a01_00 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vb01_00 b01_00 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xw01_00 a01_00 b01_00 y01_00 phi phib vgnd probe_nand2
xw01_00l1 y01_00 y01_00l1 phi phib vgnd probe_load
xw01_00l2 y01_00 y01_00l2 phi phib vgnd probe_load
xw01_00l3 y01_00 y01_00l3 phi phib vgnd probe_load
xw01_00l4 y01_00 y01_00l4 phi phib vgnd probe_load
va01_10 a01_10 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vb01_10 b01_10 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xw01_10 a01_10 b01_10 y01_10 phi phib vgnd probe_nand2
xw01_10l1 y01_10 y01_10l1 phi phib vgnd probe_load
xw01_10l2 y01_10 y01_10l2 phi phib vgnd probe_load
xw01_10l3 y01_10 y01_10l3 phi phib vgnd probe_load
xw01_10l4 y01_10 y01_10l4 phi phib vgnd probe_load
va01_11 a01_11 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vb01_11 b01_11 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xw01_11 a01_11 b01_11 y01_11 phi phib vgnd probe_nand2
xw01_11l1 y01_11 y01_11l1 phi phib vgnd probe_load
xw01_11l2 y01_11 y01_11l2 phi phib vgnd probe_load
xw01_11l3 y01_11 y01_11l3 phi phib vgnd probe_load
xw01_11l4 y01_11 y01_11l4 phi phib vgnd probe_load
va10_00 a10_00 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vb10_00 b10_00 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xw10_00 a10_00 b10_00 y10_00 phi phib vgnd probe_nand2
xw10_00l1 y10_00 y10_00l1 phi phib vgnd probe_load
xw10_00l2 y10_00 y10_00l2 phi phib vgnd probe_load
xw10_00l3 y10_00 y10_00l3 phi phib vgnd probe_load
xw10_00l4 y10_00 y10_00l4 phi phib vgnd probe_load
va10_01 a10_01 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vb10_01 b10_01 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xw10_01 a10_01 b10_01 y10_01 phi phib vgnd probe_nand2
xw10_01l1 y10_01 y10_01l1 phi phib vgnd probe_load
xw10_01l2 y10_01 y10_01l2 phi phib vgnd probe_load
xw10_01l3 y10_01 y10_01l3 phi phib vgnd probe_load
xw10_01l4 y10_01 y10_01l4 phi phib vgnd probe_load
va10_11 a10_11 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vb10_11 b10_11 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xw10_11 a10_11 b10_11 y10_11 phi phib vgnd probe_nand2
xw10_11l1 y10_11 y10_11l1 phi phib vgnd probe_load
xw10_11l2 y10_11 y10_11l2 phi phib vgnd probe_load
xw10_11l3 y10_11 y10_11l3 phi phib vgnd probe_load
xw10_11l4 y10_11 y10_11l4 phi phib vgnd probe_load
va11_00 a11_00 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vb11_00 b11_00 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xw11_00 a11_00 b11_00 y11_00 phi phib vgnd probe_nand2
xw11_00l1 y11_00 y11_00l1 phi phib vgnd probe_load
xw11_00l2 y11_00 y11_00l2 phi phib vgnd probe_load
xw11_00l3 y11_00 y11_00l3 phi phib vgnd probe_load
xw11_00l4 y11_00 y11_00l4 phi phib vgnd probe_load
va11_01 a11_01 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vb11_01 b11_01 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xw11_01 a11_01 b11_01 y11_01 phi phib vgnd probe_nand2
xw11_01l1 y11_01 y11_01l1 phi phib vgnd probe_load
xw11_01l2 y11_01 y11_01l2 phi phib vgnd probe_load
xw11_01l3 y11_01 y11_01l3 phi phib vgnd probe_load
xw11_01l4 y11_01 y11_01l4 phi phib vgnd probe_load
va11_10 a11_10 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vb11_10 b11_10 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xw11_10 a11_10 b11_10 y11_10 phi phib vgnd probe_nand2
xw11_10l1 y11_10 y11_10l1 phi phib vgnd probe_load
xw11_10l2 y11_10 y11_10l2 phi phib vgnd probe_load
xw11_10l3 y11_10 y11_10l3 phi phib vgnd probe_load
xw11_10l4 y11_10 y11_10l4 phi phib vgnd probe_load

* delays in the 6.3 fixture: an ideal 50 ps ramp, a tl_inv_1 driver on one input with the other
* at 1.8 V, and four tl_inv_1 loads; each edge from the settled state
vup iup 0 pwl(0 0 1n 0 1.05n {vdd})
vdn idn 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdar iup dar phi phib vgnd probe_load
xcar dar phi oar phi phib vgnd probe_nand2
xcarl1 oar oarl1 phi phib vgnd probe_load
xcarl2 oar oarl2 phi phib vgnd probe_load
xcarl3 oar oarl3 phi phib vgnd probe_load
xcarl4 oar oarl4 phi phib vgnd probe_load
xdaf idn daf phi phib vgnd probe_load
xcaf daf phi oaf phi phib vgnd probe_nand2
xcafl1 oaf oafl1 phi phib vgnd probe_load
xcafl2 oaf oafl2 phi phib vgnd probe_load
xcafl3 oaf oafl3 phi phib vgnd probe_load
xcafl4 oaf oafl4 phi phib vgnd probe_load
xdbr iup dbr phi phib vgnd probe_load
xcbr phi dbr obr phi phib vgnd probe_nand2
xcbrl1 obr obrl1 phi phib vgnd probe_load
xcbrl2 obr obrl2 phi phib vgnd probe_load
xcbrl3 obr obrl3 phi phib vgnd probe_load
xcbrl4 obr obrl4 phi phib vgnd probe_load
xdbf idn dbf phi phib vgnd probe_load
xcbf phi dbf obf phi phib vgnd probe_nand2
xcbfl1 obf obfl1 phi phib vgnd probe_load
xcbfl2 obf obfl2 phi phib vgnd probe_load
xcbfl3 obf obfl3 phi phib vgnd probe_load
xcbfl4 obf obfl4 phi phib vgnd probe_load

* adiabatic swing with 10 fF, symmetric and unsymmetrical power clocks; A has period ts, B 2 ts
va sa 0 pulse(0 {vdd} {ts/2} 0.1n 0.1n {ts/2-0.1n} {ts})
vb sb 0 pulse(0 {vdd} {ts} 0.1n 0.1n {ts-0.1n} {2*ts})
vsphi sphi 0 sin({0.75*vdd} {0.25*vdd} {fc})
vsphib sphib 0 sin({0.25*vdd} {-0.25*vdd} {fc})
xsym sa sb sy sphi sphib vgnd probe_nand2
csym sy 0 10f
vuphi uphi 0 sin({5*vdd/12 + vdd/2.12} {vdd/12} {fc})
vuphib uphib 0 sin({vdd*5/12} {-vdd*5/12} {fc})
xuns sa sb uy uphi uphib vgnd probe_nand2
cuns uy 0 10f

.control
set num_threads=1
foreach wnv $wnl
foreach wdv $wdl
foreach wpv $wpl
  alterparam wp = $wpv
  alterparam wn = $wnv
  alterparam wd = $wdv
  reset
  tran 5p 40n

  * worst levels at the end of each 10 ns vector
  meas tran w00_01 find v(y00_01) at=11.1n
  meas tran w00_10 find v(y00_10) at=11.1n
  meas tran w00_11 find v(y00_11) at=11.1n
  meas tran w01_00 find v(y01_00) at=11.1n
  meas tran w01_10 find v(y01_10) at=11.1n
  meas tran w01_11 find v(y01_11) at=11.1n
  meas tran w10_00 find v(y10_00) at=11.1n
  meas tran w10_01 find v(y10_01) at=11.1n
  meas tran w10_11 find v(y10_11) at=11.1n
  meas tran w11_00 find v(y11_00) at=11.1n
  meas tran w11_01 find v(y11_01) at=11.1n
  meas tran w11_10 find v(y11_10) at=11.1n
  let st_high = min(min(min(min(min(min(min(min(w00_01, w00_10), w01_00), w01_10), w10_00), w10_01), w11_00), w11_01), w11_10)
  let st_low = max(max(w00_11, w01_11), w10_11)

  * delays from the cell's own input crossing 0.9 V to its output crossing 0.9 V
  meas tran tar trig v(dar) val=0.9 fall=1 targ v(oar) val=0.9 rise=1
  meas tran taf trig v(daf) val=0.9 rise=1 targ v(oaf) val=0.9 fall=1
  let tar_ps = tar*1e12
  let taf_ps = taf*1e12
  meas tran tbr trig v(dbr) val=0.9 fall=1 targ v(obr) val=0.9 rise=1
  meas tran tbf trig v(dbf) val=0.9 rise=1 targ v(obf) val=0.9 fall=1
  let tbr_ps = tbr*1e12
  let tbf_ps = tbf*1e12

  * last PHI crest of input levels 4 to 7: AB = 00, 10, 01, 11
  meas tran sh1 find v(sy) at=23.125n
  meas tran sh2 find v(sy) at=28.125n
  meas tran sh3 find v(sy) at=33.125n
  meas tran sym_low find v(sy) at=38.125n
  meas tran uh1 find v(uy) at=23.125n
  meas tran uh2 find v(uy) at=28.125n
  meas tran uh3 find v(uy) at=33.125n
  meas tran unsym_low find v(uy) at=38.125n
  let sym_high = min(min(sh1, sh2), sh3)
  let unsym_high = min(min(uh1, uh2), uh3)

  echo "row wp=$wpv wn=$wnv wd=$wdv ta_rise_ps=$&tar_ps ta_fall_ps=$&taf_ps tb_rise_ps=$&tbr_ps tb_fall_ps=$&tbf_ps static_high_V=$&st_high static_low_V=$&st_low sym_high_V=$&sym_high sym_low_V=$&sym_low unsym_high_V=$&unsym_high unsym_low_V=$&unsym_low"
end
end
end
.endc
.end
