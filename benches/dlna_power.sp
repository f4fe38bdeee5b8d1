coil-span differential supply power, high gain at codes 15 and 8, and low gain
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* 50 ohm terminations on the four RF pins, no signal
Rsrcp rfinp 0 50
Rsrcn rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* start values for low gain
* There every HBT sits at zero current, where the kit's self-heating model can stall, most
* likely cold. In high gain the same start values only seed the first iterations.
.nodeset v(xdlna.xcore.b1p)=0 v(xdlna.xcore.b1n)=0 v(xdlna.xcore.b2p)=0 v(xdlna.xcore.b2n)=0
.nodeset v(iref1)=0 v(iref2)=0

* the supply for the drivers' high level, without an operating point that could fail silently
.csparam supply={vdd}

.control
set num_threads=1
option noinit
set high = "$&supply"

* code 15, every bit at the supply
alter vtrim3 dc = $high
alter vtrim2 dc = $high
alter vtrim1 dc = $high
alter vtrim0 dc = $high

* take the idle currents from transients, since a failed operating point would pass silently
save i(vsup) i(viref1) i(viref2) xdlna.xcore.lg
save i(l.xdlna.xld1p.l1) i(l.xdlna.xld1n.l1) i(l.xdlna.xld2p.l1) i(l.xdlna.xld2n.l1)

* high gain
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

* code 8, for the figure of merit at the typical trimmed code
* Every measure here has a name of its own, so a failed one leaves no value of the code-15 run.
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 0.1n 300n
meas tran code8_vcc_avg_a avg i(vsup) from=200n to=300n
meas tran code8_iref1_avg_a avg i(viref1) from=200n to=300n
meas tran code8_iref2_avg_a avg i(viref2) from=200n to=300n
let code8_pmw = $high*(-code8_vcc_avg_a + code8_iref1_avg_a + code8_iref2_avg_a)*1000
echo "power_code8_mw = $&code8_pmw"

* low gain, from the nodesets
* Every measure here has a name of its own, so a failed one leaves no value of the high-gain run.
alter vlowgain dc = $high
tran 0.1n 300n
meas tran low_lg_v avg v(xdlna.xcore.lg) from=200n to=300n
if low_lg_v < 0.5*supply
  * the measures would read the high-gain transient, so void the run on a missing vector
  echo "Error: the low-gain transient did not run, lg is at $&low_lg_v V"
  let void = low_gain_transient_missing
else
  meas tran low_vcc_avg_a avg i(vsup) from=200n to=300n
  meas tran low_iref1_avg_a avg i(viref1) from=200n to=300n
  meas tran low_iref2_avg_a avg i(viref2) from=200n to=300n
  meas tran low_q1p_avg_a avg i(l.xdlna.xld1p.l1) from=200n to=300n
  meas tran low_q1n_avg_a avg i(l.xdlna.xld1n.l1) from=200n to=300n
  meas tran low_q2p_avg_a avg i(l.xdlna.xld2p.l1) from=200n to=300n
  meas tran low_q2n_avg_a avg i(l.xdlna.xld2n.l1) from=200n to=300n
  let low_ivcc_ua = -low_vcc_avg_a*1e6
  let low_iref1 = low_iref1_avg_a*1000
  let low_iref2 = low_iref2_avg_a*1000
  let low_pmw = $high*(low_ivcc_ua/1000 + low_iref1 + low_iref2)
  let low_q1p = low_q1p_avg_a*1e6
  let low_q1n = low_q1n_avg_a*1e6
  let low_q2p = low_q2p_avg_a*1e6
  let low_q2n = low_q2n_avg_a*1e6
  echo "low gain: lg at $&low_lg_v V"
  echo "low_vcc_ua = $&low_ivcc_ua"
  echo "low_iref1_pin_ma = $&low_iref1"
  echo "low_iref2_pin_ma = $&low_iref2"
  echo "low_power_mw = $&low_pmw"
  echo "low_q1p_ua = $&low_q1p"
  echo "low_q1n_ua = $&low_q1n"
  echo "low_q2p_ua = $&low_q2p"
  echo "low_q2n_ua = $&low_q2n"
end
.endc
.end
