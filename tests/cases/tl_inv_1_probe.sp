* tl_inv_1 probe: 6.3 delay fixture, 6.1 worst input levels and 7.1 swing at 100 MHz

* models, temperature, the cell under test and the width lists come from the run folder
.include probe_setup.spice

.param vdd=1.8 fx=100e6 fc={4*fx} ts={1/fx}

* static supplies
vphi phi 0 {vdd}
vphib phib 0 0
vgnd vgnd 0 0

* delay fixture: ideal ramp, tl_inv_1 driver, cell under test, four tl_inv_1 loads
vin fin 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd})
xdrv fin fa phi phib vgnd probe_inv
xdut fa fy phi phib vgnd probe_inv
xl1 fy l1 phi phib vgnd probe_inv
xl2 fy l2 phi phib vgnd probe_inv
xl3 fy l3 phi phib vgnd probe_inv
xl4 fy l4 phi phib vgnd probe_inv

* the same cell driven from an ideal 0 to 1.8 V input of 50 ps, for comparison
vid ia 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd})
xide ia iy phi phib vgnd probe_inv
xil1 iy m1 phi phib vgnd probe_inv
xil2 iy m2 phi phib vgnd probe_inv
xil3 iy m3 phi phib vgnd probe_inv
xil4 iy m4 phi phib vgnd probe_inv

* worst input levels of another Tolas output, each held 10 ns
vwl wa 0 pwl(0 0.72 10n 0.72 10.1n 1.62 20n 1.62 20.1n 0.72 30n 0.72)
xwl wa wy phi phib vgnd probe_inv
xwl1 wy n1 phi phib vgnd probe_inv
xwl2 wy n2 phi phib vgnd probe_inv
xwl3 wy n3 phi phib vgnd probe_inv
xwl4 wy n4 phi phib vgnd probe_inv

* adiabatic swing with 10 fF, symmetric and unsymmetrical power clocks
va sa 0 pulse(0 {vdd} {ts/2} 0.1n 0.1n {ts/2-0.1n} {ts})
vsphi sphi 0 sin({0.75*vdd} {0.25*vdd} {fc})
vsphib sphib 0 sin({0.25*vdd} {-0.25*vdd} {fc})
xsym sa sy sphi sphib vgnd probe_inv
csym sy 0 10f
vuphi uphi 0 sin({5*vdd/12 + vdd/2.12} {vdd/12} {fc})
vuphib uphib 0 sin({vdd*5/12} {-vdd*5/12} {fc})
xuns sa uy uphi uphib vgnd probe_inv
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
  wrdata fixture.txt v(fa) v(fy)

  * delays from the settled state, and 10 ns after the previous edge
  meas tran tr_dc trig v(fa) val=0.9 fall=1 targ v(fy) val=0.9 rise=1
  meas tran tf trig v(fa) val=0.9 td=5n rise=1 targ v(fy) val=0.9 td=5n fall=1
  meas tran tr_10 trig v(fa) val=0.9 td=15n fall=1 targ v(fy) val=0.9 td=15n rise=1
  meas tran drv_low find v(fa) at=1.5n
  meas tran tr_ideal trig v(ia) val=0.9 fall=1 targ v(iy) val=0.9 rise=1
  meas tran tf_ideal trig v(ia) val=0.9 td=5n rise=1 targ v(iy) val=0.9 td=5n fall=1
  let imb_dc = 100*abs(tr_dc - tf)/min(tr_dc, tf)
  let imb_10 = 100*abs(tr_10 - tf)/min(tr_10, tf)
  let tr_dc_ps = tr_dc*1e12
  let tr_10_ps = tr_10*1e12
  let tf_ps = tf*1e12
  let tr_ideal_ps = tr_ideal*1e12
  let tf_ideal_ps = tf_ideal*1e12

  * worst input levels, read at the end of each 10 ns vector
  meas tran st_high find v(wy) at=10n
  meas tran st_low find v(wy) at=20n

  * last PHI crest of input levels 4 to 7
  meas tran sh1 find v(sy) at=23.125n
  meas tran sh2 find v(sy) at=33.125n
  meas tran sl1 find v(sy) at=28.125n
  meas tran sl2 find v(sy) at=38.125n
  meas tran uh1 find v(uy) at=23.125n
  meas tran uh2 find v(uy) at=33.125n
  meas tran ul1 find v(uy) at=28.125n
  meas tran ul2 find v(uy) at=38.125n
  let sym_high = min(sh1, sh2)
  let sym_low = max(sl1, sl2)
  let unsym_high = min(uh1, uh2)
  let unsym_low = max(ul1, ul2)

  echo "row wp=$wpv wn=$wnv wd=$wdv tr_dc_ps=$&tr_dc_ps tr_10_ps=$&tr_10_ps tf_ps=$&tf_ps imb_dc_pct=$&imb_dc imb_10_pct=$&imb_10 drv_low_V=$&drv_low tr_ideal_ps=$&tr_ideal_ps tf_ideal_ps=$&tf_ideal_ps static_high_V=$&st_high static_low_V=$&st_low sym_high_V=$&sym_high sym_low_V=$&sym_low unsym_high_V=$&unsym_high unsym_low_V=$&unsym_low"
end
end
end
.endc
.end
