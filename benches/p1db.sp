coil-span input 1 dB compression at 7 GHz, code 8
.include spice/lna.spice
.include benches/fixture.spice

* tone schedule
* A step is 280 periods (40 ns), over three times the slowest bias node. That node is b1, where
* Rb1 in parallel with Q1's input (1.5 kohm) charges Cin, Cf1 and Q1's capacitance. An AC
* impedance probe of the schematic at tt, with Cin 4 pF and Cf1 1.2 pF, put its pole at 13.7 MHz
* (11.7 ns). b2 (Rb2 with Cc, Cf2 and Q2) gave 6.3 ns and the replica nodes iref1 and iref2 with
* their 2 pF under 0.3 ns. Recheck this when a coupling or feedback capacitor grows. The step
* splits into quarters of whole periods, so the tone cancels in the drift means.
.param freq=7e9 periods=280 lowest=-34 split=-26 highest=-12
.param step={periods/freq} coarse={(split - lowest)/2} steps={coarse + highest - split + 1}
.csparam freq={freq} periods={periods} step={step} lowest={lowest} split={split} highest={highest} steps={steps}

* available power in dBm, 2 dB steps from lowest to split, then 1 dB steps up to highest
.func level(t) {lowest + 2*min(floor(t/step), coarse) + max(floor(t/step) - coarse, 0)}

* 50 ohm source, ideal behind its resistor
* Each step starts at a zero of the sine, so the source voltage never jumps.
Bsrc src 0 V={sqrt(8*50*1e-3)}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)
Rsrc src rfin 50

* 50 ohm load
Rload rfout 0 50

.control
set num_threads=1

* run at 32 points a period
let tmax = 1/(32*freq)
let duration = steps*step
save v(rfout) v(xlna.xcore.b1) v(xlna.xcore.b2)
tran $&tmax $&duration 0 $&tmax

* write the waves
set wr_singlescale
set wr_vecnames
wrdata p1db_wave.txt v(rfout) v(xlna.xcore.b1) v(xlna.xcore.b2)

* write the schedule for the post script
echo "freq_hz $&freq" > p1db_schedule.txt
echo "periods $&periods" >> p1db_schedule.txt
echo "lowest_dbm $&lowest" >> p1db_schedule.txt
echo "split_dbm $&split" >> p1db_schedule.txt
echo "highest_dbm $&highest" >> p1db_schedule.txt
echo "steps $&steps" >> p1db_schedule.txt
.endc
.end
