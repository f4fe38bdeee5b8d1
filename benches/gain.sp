coil-span gain at code 8
.include spice/lna.spice
.include benches/fixture.spice

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 76 3.1e9 10.6e9
let s21 = db(S_2_1)
let s22 = db(S_2_2)
meas sp s21_min_db min s21
meas sp s21_avg_db avg s21
meas sp s22_3g1_db find s22 at=3.1e9
.endc
.end
