coil-span bias against the stated trim law
.include spice/lna.spice
.include benches/fixture.spice

* 50 ohm terminations, no signal
Rsrc rfin 0 50
Rload rfout 0 50

.control
set num_threads=1
option noinit

op
let high = v(sup)
set high = "$&high"
save i(l.xlna.xld1.l1) i(l.xlna.xld2.l1) i(viref1) i(viref2) iref1 iref2 xlna.c1 xlna.c2 xlna.xcore.b1 xlna.xcore.b2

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

  * stated law, I1 = k1 Iref1 60/(23 - code) and I2 = k2 10 Iref2, with k1 and k2 from the bias run at tt on the extracted core
  set k2 = 0.993
  if $code = 0
    set k1 = 0.981
  end
  if $code = 8
    set k1 = 0.963
  end
  if $code = 15
    set k1 = 0.932
  end

  * average over the last 50 ns
  meas tran i1_avg_a avg i(l.xlna.xld1.l1) from=150n to=200n
  meas tran i2_avg_a avg i(l.xlna.xld2.l1) from=150n to=200n
  meas tran ir1_avg_a avg i(viref1) from=150n to=200n
  meas tran ir2_avg_a avg i(viref2) from=150n to=200n
  meas tran vr1_avg_v avg v(iref1) from=150n to=200n
  meas tran vr2_avg_v avg v(iref2) from=150n to=200n
  let vcb1 = v(xlna.c1) - v(xlna.xcore.b1)
  let vcb2 = v(xlna.c2) - v(xlna.xcore.b2)
  meas tran vcb1_low_v min vcb1 from=150n to=200n
  meas tran vcb2_low_v min vcb2 from=150n to=200n

  * compare with the stated law
  let i1 = i1_avg_a*1000
  let i2 = i2_avg_a*1000
  let law1 = $k1*ir1_avg_a*1000*60/(23 - $code)
  let law2 = $k2*ir2_avg_a*1000*10
  let e1 = 100*(i1/law1 - 1)
  let e2 = 100*(i2/law2 - 1)
  let ratio1 = i1/(ir1_avg_a*1000*60/(23 - $code))
  let ratio2 = i2/(ir2_avg_a*1000*10)
  echo "code $code: I1 $&i1 mA, I2 $&i2 mA, I1 over nominal law $&ratio1, I2 over nominal $&ratio2"
  echo "i1_ma = $&i1"
  echo "i2_ma = $&i2"
  echo "i1_law_error_pct = $&e1"
  echo "i2_law_error_pct = $&e2"
  echo "vcb1_min_v = $&vcb1_low_v"
  echo "vcb2_min_v = $&vcb2_low_v"
  echo "iref1_pin_v = $&vr1_avg_v"
  echo "iref2_pin_v = $&vr2_avg_v"
end
.endc
.end
