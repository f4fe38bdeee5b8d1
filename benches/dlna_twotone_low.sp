coil-span differential two-tone intercept at 7 GHz, 10 MHz spacing, code 8, low gain
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* tones and window
* The window holds two beat periods, and a whole number of periods of each tone and product. The
* settling is three time constants of the slowest node in low gain, the bypass's channel at 50.5 ns
* at tt (its Ra, Rm and Rb hold a, m and b at 0 V against Ca and Cb).
.param f1=6.995e9 f2=7.005e9 settle=160e-9 window=200e-9

* tone level, each tone's available differential power in dBm
* At -4 dBm the two tones peak as one tone at +2 dBm, about 10 dB under the low-gain P1dB of
* +11.6 dBm at tt. The products sit near -73 dBm, 65 dB under the tones. On an earlier cut of the
* circuit, with series switches four times wider, scratch runs at -4 and -10 dBm put the products
* 18.0 dB apart for 6 dB of drive, as a cubic should, with the same IIP3 within 0.01 dB and the
* tones' gain 0.03 dB apart, so the numerical floor lies below -90 dBm.
.param input=-4
.param emf={sqrt(8*100*1e-3*pwr(10, input/10))}
.csparam supply={vdd} f1={f1} f2={f2} input={input} settle={settle} window={window}

* differential 100 ohm source, half of each tone's EMF on each side
Vtone1p srcp midp dc 0 sin(0 {emf/2} {f1})
Vtone2p midp 0 dc 0 sin(0 {emf/2} {f2})
Vtone1n srcn midn dc 0 sin(0 {-emf/2} {f1})
Vtone2n midn 0 dc 0 sin(0 {-emf/2} {f2})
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

* run at 32 points a period of the upper product
* Put the wave on even steps with linearize, since uneven steps leak tone power into the products.
let tmax = 1/(32*(f2 + 2*(f2 - f1)))
let stop = settle + window
save v(rfoutp) v(rfoutn)
tran $&tmax $&stop 0 $&tmax
rusage time
linearize v(rfoutp) v(rfoutn)

* write the differential output
let vout = v(rfoutp) - v(rfoutn)
set wr_singlescale
set wr_vecnames
wrdata two_tone_wave.txt vout

* write the schedule for the post script
echo "f1_hz $&f1" > two_tone_schedule.txt
echo "f2_hz $&f2" >> two_tone_schedule.txt
echo "input1_dbm $&input" >> two_tone_schedule.txt
echo "input2_dbm $&input" >> two_tone_schedule.txt
echo "start_s $&settle" >> two_tone_schedule.txt
echo "stop_s $&stop" >> two_tone_schedule.txt
.endc
.end
