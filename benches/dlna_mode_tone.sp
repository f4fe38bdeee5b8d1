coil-span differential mode change with a 7 GHz tone, outside CI
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* The mode change of benches/dlna_mode.sp with a tone at the inputs, so that the post script
* (tclsh benches/dlna_mode.tcl --tone FOLDER) reads how Sdd21 settles after each edge. It is no
* bench of signoff/dlna.toml: run it through a run folder's header.

* 50 ohm sources behind the fixture's balun, which carries the tone, and 50 ohm loads
Rsrcp xp rfinp 50
Rsrcn xn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* schedule
* As in dlna_mode.sp, with phases of 300 ns, which hold the post's tone windows of up to
* 280 ns after each edge, to keep the run short at 32 points a period.
* The tone is -40 dBm available from the 100 ohm differential source: the balun's open-circuit
* amplitude is sqrt(8 x 100 ohm x 0.1 uW).
.param ramp=100n to_low=300n to_high=600n stop=900n edge=1n freq=7e9 level=-40
.param amplitude={sqrt(8*100*1e-3)*pwr(10, level/20)}
.csparam supply={vdd} ramp={ramp} to_low={to_low} to_high={to_high} stop={stop} edge={edge}
.csparam freq={freq} amplitude={amplitude}

.control
set num_threads=1
option noinit

* ramp the supply from 0 V, the operating point's value too, step lowgain and start the tone
let low_top = to_low + edge
let high_top = to_high + edge
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&supply ]
alter @vlowgain[pwl] = [ 0 0 $&to_low 0 $&low_top $&supply $&to_high $&supply $&high_top 0 ]
alter @vbalun[sin] = [ 0 $&amplitude $&freq ]

* save only the driver and the outputs
save dlg rfoutp rfoutn
let tmax = 1/(32*freq)
tran $&tmax $&stop 0 $&tmax

* name the columns for the post script
let v_driver = v(dlg)
let v_outp = v(rfoutp)
let v_outn = v(rfoutn)
set wr_singlescale
set wr_vecnames
wrdata dlna_mode_tone_wave.txt v_driver v_outp v_outn
echo "freq_hz $&freq" > dlna_mode_tone.txt
.endc
.end
