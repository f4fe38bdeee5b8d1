coil-span differential mode change, high gain to low gain and back, no tone
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* 50 ohm sources behind the fixture's balun, held at 0 V, and 50 ohm loads
Rsrcp xp rfinp 50
Rsrcn xn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* schedule
* The supply ramps over the first ramp seconds, since HBT self-heating can stall at zero current.
* lowgain rises at to_low and falls at to_high, with edges of edge seconds through the fixture's
* 1 kohm. Each phase is over twice the 200 ns that the mode_change row allows.
.param ramp=100n to_low=500n to_high=1000n stop=1500n edge=1n
.csparam supply={vdd} ramp={ramp} to_low={to_low} to_high={to_high} stop={stop} edge={edge}

.control
set num_threads=1
option noinit

* ramp the supply from 0 V, the operating point's value too, and step lowgain
let low_top = to_low + edge
let high_top = to_high + edge
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&supply ]
alter @vlowgain[pwl] = [ 0 0 $&to_low 0 $&low_top $&supply $&to_high $&supply $&high_top 0 ]

* save only the stage currents, the bias and mode nodes, the driver and the outputs
save i(l.xdlna.xld1p.l1) i(l.xdlna.xld1n.l1) i(l.xdlna.xld2p.l1) i(l.xdlna.xld2n.l1)
save xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n iref1 iref2
save xdlna.xcore.hg xdlna.xcore.lg dlg rfoutp rfoutn
tran 0.1n $&stop 0 0.5n

* name the columns for the post script
let i_q1p = i(l.xdlna.xld1p.l1)
let i_q1n = i(l.xdlna.xld1n.l1)
let i_q2p = i(l.xdlna.xld2p.l1)
let i_q2n = i(l.xdlna.xld2n.l1)
let v_b1p = v(xdlna.xcore.b1p)
let v_b1n = v(xdlna.xcore.b1n)
let v_b2p = v(xdlna.xcore.b2p)
let v_b2n = v(xdlna.xcore.b2n)
let v_iref1 = v(iref1)
let v_iref2 = v(iref2)
let v_hg = v(xdlna.xcore.hg)
let v_lg = v(xdlna.xcore.lg)
let v_driver = v(dlg)
let v_outp = v(rfoutp)
let v_outn = v(rfoutn)
set wr_singlescale
set wr_vecnames
wrdata dlna_mode_wave.txt i_q1p i_q1n i_q2p i_q2n v_b1p v_b1n v_b2p v_b2n v_iref1 v_iref2 v_hg v_lg v_driver v_outp v_outn
.endc
.end
