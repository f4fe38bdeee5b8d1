coil-span differential input 1 dB compression at 7 GHz, code 8, low gain
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* tone schedule
* A step is 300 periods (42.9 ns), three times the slowest HBT bias node at the slowest corner. In
* low gain that node is again the common mode of b1p and b1n, whose corner a 1 A AC current probe
* put at 14.0 MHz (11.3 ns) at tt and 11.8 MHz (13.5 ns) at ss_cold. It matters once the swing
* turns Q1 on, near +10 dBm. The slower node is the bypass's channel, where a, ma, mb and out join
* through the on series switches and Ra, Rm and Rb, 6 kohm together, hold them at 0 V against Ca's
* 4 pF (about 24 ns). Three of its time constants would make each step about 500 periods and the
* run nearly twice as long. The post prints its drift at map and man instead: a node still moving
* by d over a quarter step q sits about d tau / q, twice d here, from where it settles.
* Compression comes where the swing turns the off Q1 on, and b1 drifts under 0.2 mV a step up to
* there at tt. The run starts at +4 dBm and steps to +15 dBm, since the low-gain path compresses
* near +11.6 dBm at tt and +12.6 dBm at ff_cold.
.param freq=7e9 periods=300 lowest=4 split=8 highest=15
.param step={periods/freq} coarse={(split - lowest)/2} steps={coarse + highest - split + 1}
.csparam supply={vdd} freq={freq} periods={periods} step={step} lowest={lowest} split={split} highest={highest} steps={steps}

* available differential power in dBm, 2 dB steps from lowest to split, then 1 dB steps up to highest
.func level(t) {lowest + 2*min(floor(t/step), coarse) + max(floor(t/step) - coarse, 0)}

* differential 100 ohm source, half of it on each side
* The EMF across both sides is sqrt(8 x 100 ohm x P) at its peak. Each step starts at a zero of
* the sine, so the source never jumps.
Bsrcp srcp 0 V={sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)
Bsrcn srcn 0 V={-sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)
Rsrcp srcp rfinp 50
Rsrcn srcn rfinn 50

* low gain, with the bias nodes started at 0 V
* The clamped HBTs sit at zero current, where an operating point can stall without a start value.
.nodeset v(xdlna.xcore.b1p)=0 v(xdlna.xcore.b1n)=0 v(xdlna.xcore.b2p)=0 v(xdlna.xcore.b2n)=0
+ v(iref1)=0 v(iref2)=0

* 50 ohm loads, 100 ohm across the outputs
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

.control
set num_threads=1

* switch to low gain
alter vlowgain dc=$&supply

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
