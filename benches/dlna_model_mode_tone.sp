coil-span differential model, mode change with a 7 GHz tone, outside CI
.include spice/dlna_model.spice
.include model_card.spice

* The mode change of benches/dlna_mode_tone.sp on the model, with the same schedule, tone and
* windows, so that tclsh benches/dlna_mode.tcl --tone FOLDER prints a table to set beside the
* transistors'. model_card.spice holds the card dlna_half_fit from a model bench run; make
* modelmodetone writes it. It is no bench of signoff/dlna.toml.

* balun with the tone, 50 ohm sources and loads, and the lowgain driver through 1 kohm
Vbalun bal 0 dc 0 ac 1
Ebalunp xp 0 bal 0 0.5
Ebalunn xn 0 bal 0 -0.5
Rsrcp xp rfinp 50
Rsrcn xn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Vlowgain dlg 0 0
Rlowgain dlg lowgain 1k
Xdlna rfinp rfinn rfoutp rfoutn lowgain dlna_model

* schedule, as in dlna_mode_tone.sp at 1.2 V
* The tone is -40 dBm available from the 100 ohm differential source.
.param to_low=300n to_high=600n stop=900n edge=1n freq=7e9 level=-40 supply=1.2
.param amplitude={sqrt(8*100*1e-3)*pwr(10, level/20)}
.csparam supply={supply} to_low={to_low} to_high={to_high} stop={stop} edge={edge}
.csparam freq={freq} amplitude={amplitude}

.control
pre_osdi ../model/dlna_half.osdi
set num_threads=1

* step lowgain and start the tone
let low_top = to_low + edge
let high_top = to_high + edge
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
