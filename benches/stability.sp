coil-span stability over every trim code
.include spice/lna.spice
.include benches/fixture.spice

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50

.control
set num_threads=1

* read the supply for the trim drivers' high level
op
let high = v(sup)
set high = "$&high"

* start the running worst
* Keep it in the const plot, which every later plot falls back on, since each
* analysis opens a plot of its own and a vector made in one is not seen from the next.
setplot const
let k_worst = 1e30
let k_worst_freq = 0
let k_worst_code = -1
let d_worst = -1
let d_worst_freq = 0
let d_worst_code = -1

* sweep every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v3 = floor($code/8)*$high
  let v2 = (floor($code/4) - 2*floor($code/8))*$high
  let v1 = (floor($code/2) - 2*floor($code/4))*$high
  let v0 = ($code - 2*floor($code/2))*$high
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  sp dec 40 0.1e9 40e9

  * Rollett K and |delta|
  let det = S_1_1*S_2_2 - S_1_2*S_2_1
  let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(det)^2)/(2*mag(S_1_2*S_2_1))
  let kmin = vecmin(kf)
  let dmax = vecmax(mag(det))

  * locate both on the grid, the lowest frequency where two points tie
  let fghz = real(frequency)/1e9
  let kfreq = vecmin(fghz + 1e30*(kf gt kmin))
  let dfreq = vecmin(fghz + 1e30*(mag(det) lt dmax))
  echo "code $code: k_min $&kmin, delta_max $&dmax"
  echo "positions at code $code: K lowest at $&kfreq GHz, delta highest at $&dfreq GHz"
  echo "k_min = $&kmin"
  echo "delta_max = $&dmax"

  * keep code 8 for the scikit-rf cross-check
  if $code = 8
    set wr_singlescale
    set wr_vecnames
    wrdata stability_code8.txt S_1_1 S_2_1 S_1_2 S_2_2 kf
  end

  * keep the worst over codes, the first code on a tie
  if kmin lt k_worst
    let k_worst = kmin
    let k_worst_freq = kfreq
    let k_worst_code = $code
  end
  if dmax gt d_worst
    let d_worst = dmax
    let d_worst_freq = dfreq
    let d_worst_code = $code
  end
end
echo "worst K at code $&k_worst_code and $&k_worst_freq GHz, worst delta at code $&d_worst_code and $&d_worst_freq GHz"
echo "k_worst_freq_ghz = $&k_worst_freq"
echo "k_worst_code = $&k_worst_code"
echo "delta_worst_freq_ghz = $&d_worst_freq"
echo "delta_worst_code = $&d_worst_code"

* set code 8 again
alter vtrim3 dc = $high
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0

* take the stage currents from a short transient, since a failed operating point would pass silently
option noinit
save i(l.xlna.xld1.l1) i(l.xlna.xld2.l1)
tran 0.1n 200n
meas tran i1_avg_a avg i(l.xlna.xld1.l1) from=150n to=200n
meas tran i2_avg_a avg i(l.xlna.xld2.l1) from=150n to=200n
let i1 = i1_avg_a*1000
let i2 = i2_avg_a*1000
echo "stage currents at code 8: I1 $&i1 mA, I2 $&i2 mA"
echo "i1_code8_ma = $&i1"
echo "i2_code8_ma = $&i2"
.endc
.end
