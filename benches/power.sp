coil-span supply power at code 15
.include spice/lna.spice
.include benches/fixture.spice

* 50 ohm terminations, no signal
Rsrc rfin 0 50
Rload rfout 0 50

.control
set num_threads=1
option noinit

* set code 15, every bit at the supply
op
let high = v(sup)
set high = "$&high"
alter vtrim3 dc = $high
alter vtrim2 dc = $high
alter vtrim1 dc = $high
alter vtrim0 dc = $high

* take the idle currents from a transient, since a failed operating point would pass silently
save i(vsup) i(viref1) i(viref2) vcc iref1 iref2
tran 0.1n 300n
meas tran vcc_avg_a avg i(vsup) from=200n to=300n
meas tran iref1_avg_a avg i(viref1) from=200n to=300n
meas tran iref2_avg_a avg i(viref2) from=200n to=300n
let ivcc = -vcc_avg_a*1000
let iref1 = iref1_avg_a*1000
let iref2 = iref2_avg_a*1000
let pmw = $high*(ivcc + iref1 + iref2)
echo "vcc_pin_ma = $&ivcc"
echo "iref1_pin_ma = $&iref1"
echo "iref2_pin_ma = $&iref2"
echo "power_mw = $&pmw"
.endc
.end
