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
  echo "code $code: k_min $&kmin, delta_max $&dmax"
  echo "k_min = $&kmin"
  echo "delta_max = $&dmax"

  * keep code 8 for the scikit-rf cross-check
  if $code = 8
    set wr_singlescale
    set wr_vecnames
    wrdata stability_code8.txt S_1_1 S_2_1 S_1_2 S_2_2 kf
  end
end
.endc
.end
