coil-span differential bias against the stated trim law
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* 50 ohm terminations on the four RF pins, no signal
Rsrcp rfinp 0 50
Rsrcn rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* the supply for the trim drivers' high level, without an operating point that could fail silently
.csparam supply={vdd}

.control
set num_threads=1
option noinit
set high = "$&supply"
save i(l.xdlna.xld1p.l1) i(l.xdlna.xld1n.l1) i(l.xdlna.xld2p.l1) i(l.xdlna.xld2n.l1)
save i(viref1) i(viref2) iref1 iref2
save xdlna.c1p xdlna.c1n xdlna.c2p xdlna.c2n
save xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n

* stated law, I1 = k1 Iref1 units1/(23 - code) for each Q1 and I2 = k2 10 Iref2 for each Q2
* One replica array mirrors into both Q1s, a half's ratio units1 over the units on, and one
* replica into both Q2s at a ratio of 10. units1 is Q1's emitter units in dlna_stage1.spice, 40.
* k1 and k2 come from the bias run at tt on the extracted dlna_core, the mean of the two halves,
* k2 at code 8. Le1's series resistance degenerates each Q1 and not the replica, so k1 moves with
* Le1 (0.14 nH here), and k2 with the emitter returns entered in dlna.spice: renew them when one
* of these or a unit count changes.
set units1 = 40
set k2 = 0.972

* take each code from a short transient, since a failed operating point would pass silently
foreach code 0 8 15
  let v3 = floor($code/8)*$high
  let v2 = (floor($code/4) - 2*floor($code/8))*$high
  let v1 = (floor($code/2) - 2*floor($code/4))*$high
  let v0 = ($code - 2*floor($code/2))*$high
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  tran 0.1n 200n

  if $code = 0
    set k1 = 0.983
  end
  if $code = 8
    set k1 = 0.966
  end
  if $code = 15
    set k1 = 0.935
  end

  * average over the last 50 ns
  meas tran i1p_avg_a avg i(l.xdlna.xld1p.l1) from=150n to=200n
  meas tran i1n_avg_a avg i(l.xdlna.xld1n.l1) from=150n to=200n
  meas tran i2p_avg_a avg i(l.xdlna.xld2p.l1) from=150n to=200n
  meas tran i2n_avg_a avg i(l.xdlna.xld2n.l1) from=150n to=200n
  meas tran ir1_avg_a avg i(viref1) from=150n to=200n
  meas tran ir2_avg_a avg i(viref2) from=150n to=200n
  meas tran vr1_avg_v avg v(iref1) from=150n to=200n
  meas tran vr2_avg_v avg v(iref2) from=150n to=200n

  * collector above base, the lowest of the two halves
  let vcb1p = v(xdlna.c1p) - v(xdlna.xcore.b1p)
  let vcb1n = v(xdlna.c1n) - v(xdlna.xcore.b1n)
  let vcb2p = v(xdlna.c2p) - v(xdlna.xcore.b2p)
  let vcb2n = v(xdlna.c2n) - v(xdlna.xcore.b2n)
  meas tran vcb1p_low_v min vcb1p from=150n to=200n
  meas tran vcb1n_low_v min vcb1n from=150n to=200n
  meas tran vcb2p_low_v min vcb2p from=150n to=200n
  meas tran vcb2n_low_v min vcb2n from=150n to=200n
  let vcb1_low_v = vcb1p_low_v*(vcb1p_low_v le vcb1n_low_v) + vcb1n_low_v*(vcb1p_low_v gt vcb1n_low_v)
  let vcb2_low_v = vcb2p_low_v*(vcb2p_low_v le vcb2n_low_v) + vcb2n_low_v*(vcb2p_low_v gt vcb2n_low_v)

  * compare each half with the stated law
  let i1p = i1p_avg_a*1000
  let i1n = i1n_avg_a*1000
  let i2p = i2p_avg_a*1000
  let i2n = i2n_avg_a*1000
  let nominal1 = ir1_avg_a*1000*$units1/(23 - $code)
  let nominal2 = ir2_avg_a*1000*10
  let e1p = 100*(i1p/($k1*nominal1) - 1)
  let e1n = 100*(i1n/($k1*nominal1) - 1)
  let e2p = 100*(i2p/($k2*nominal2) - 1)
  let e2n = 100*(i2n/($k2*nominal2) - 1)
  let ratio1 = (i1p + i1n)/(2*nominal1)
  let ratio2 = (i2p + i2n)/(2*nominal2)
  echo "code $code: I1 over the nominal law $&ratio1, I2 over the nominal law $&ratio2, mean of the halves"
  echo "i1p_ma = $&i1p"
  echo "i1n_ma = $&i1n"
  echo "i2p_ma = $&i2p"
  echo "i2n_ma = $&i2n"
  echo "i1_law_error_pct = $&e1p"
  echo "i1_law_error_pct = $&e1n"
  echo "i2_law_error_pct = $&e2p"
  echo "i2_law_error_pct = $&e2n"
  echo "vcb1_min_v = $&vcb1_low_v"
  echo "vcb2_min_v = $&vcb2_low_v"
  echo "iref1_pin_v = $&vr1_avg_v"
  echo "iref2_pin_v = $&vr2_avg_v"
end
.endc
.end
