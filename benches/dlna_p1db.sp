coil-span differential input 1 dB compression at 7 GHz, code 8, high gain
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* tone schedule
* A step is 300 periods (42.9 ns), three times the slowest bias node at the slowest corner. That
* node is the common mode of b1p and b1n, where Rb1p and Rb1n with the replica, in parallel with
* each Q1's input, charge Cin, Cf1 and Q1's capacitance. A 1 A AC current into b1p and b1n together,
* with the inputs on 50 ohm and the outputs on 50 ohm, put the corner of |v(b1p)| at 13.7 MHz
* (11.6 ns) at tt, 11.5 MHz (13.8 ns) at ss_cold and 14.7 MHz (10.8 ns) at ff_cold. The same probe
* gave b2 6.8 ns at tt and 7.9 ns at ss_cold, and iref1 and iref2 under 0.21 ns. So b1 sits near
* lna's 11.7 ns although Q1 runs at 0.6 of lna's current. Recheck this when Rb1, Cin or Cf1
* changes. The step splits into quarters of whole periods, so the tone cancels in the drift means.
.param freq=7e9 periods=300 lowest=-26 split=-16 highest=-9
.param step={periods/freq} coarse={(split - lowest)/2} steps={coarse + highest - split + 1}
.csparam freq={freq} periods={periods} step={step} lowest={lowest} split={split} highest={highest} steps={steps}

* available differential power in dBm, 2 dB steps from lowest to split, then 1 dB steps up to highest
.func level(t) {lowest + 2*min(floor(t/step), coarse) + max(floor(t/step) - coarse, 0)}

* differential 100 ohm source, half of it on each side
* The EMF across both sides is sqrt(8 x 100 ohm x P) at its peak. Each step starts at a zero of
* the sine, so the source never jumps.
Bsrcp srcp 0 V={sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)
Bsrcn srcn 0 V={-sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)
Rsrcp srcp rfinp 50
Rsrcn srcn rfinn 50

* 50 ohm loads, 100 ohm across the outputs
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

.control
set num_threads=1

* run at 32 points a period
* Run four points past the last step, since tran takes its stop time to six digits only.
let tmax = 1/(32*freq)
let duration = steps*step + 4*tmax
save v(rfoutp) v(rfoutn) v(xdlna.xcore.b1p) v(xdlna.xcore.b1n) v(xdlna.xcore.b2p) v(xdlna.xcore.b2n)
+ v(xdlna.map) v(xdlna.man)
+ i(l.xdlna.xld1p.l1) i(l.xdlna.xld1n.l1) i(l.xdlna.xld2p.l1) i(l.xdlna.xld2n.l1)
tran $&tmax $&duration 0 $&tmax
rusage time

* write the differential output, the bias nodes and the stage currents
let vout = v(rfoutp) - v(rfoutn)
let i1p = i(l.xdlna.xld1p.l1)
let i1n = i(l.xdlna.xld1n.l1)
let i2p = i(l.xdlna.xld2p.l1)
let i2n = i(l.xdlna.xld2n.l1)
set wr_singlescale
set wr_vecnames
wrdata p1db_wave.txt vout v(xdlna.xcore.b1p) v(xdlna.xcore.b1n) v(xdlna.xcore.b2p) v(xdlna.xcore.b2n)
+ v(xdlna.map) v(xdlna.man)
+ i1p i1n i2p i2n

* write the schedule for the post script
echo "freq_hz $&freq" > p1db_schedule.txt
echo "periods $&periods" >> p1db_schedule.txt
echo "lowest_dbm $&lowest" >> p1db_schedule.txt
echo "split_dbm $&split" >> p1db_schedule.txt
echo "highest_dbm $&highest" >> p1db_schedule.txt
echo "steps $&steps" >> p1db_schedule.txt
.endc
.end
