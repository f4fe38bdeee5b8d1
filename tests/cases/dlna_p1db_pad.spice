* 10 dB differential pad in place of the differential amplifier

* matched 50 ohm T pad on each side, so the differential output lies 10 dB below the available input power
.param pad_k={pwr(10, 10/20)} pad_series={50*(pad_k - 1)/(pad_k + 1)} pad_shunt={2*50*pad_k/(pad_k*pad_k - 1)}
.param vdd=1.2

.subckt dlna_pad_half in out gnd
R1 in mid {pad_series}
R2 mid gnd {pad_shunt}
R3 mid out {pad_series}
.ends dlna_pad_half

* b1p rises 1 mV/ns, so its drift is 1 mV for each ns of a quarter step; the other nodes hold still
.subckt dlna_pad_core inp inn outp outn gnd
Xhalfp inp outp gnd dlna_pad_half
Xhalfn inn outn gnd dlna_pad_half
Bb1p b1p gnd V=0.8 + 1e6*time
Vb1n b1n gnd 0.8
Vb2p b2p gnd 0.8
Vb2n b2n gnd 0.8
.ends dlna_pad_core

* collector coil
.subckt dlna_pad_coil a b
L1 a b 1n
.ends dlna_pad_coil

* stage currents of 1, 2, 3 and 4 mA in high gain, twice that with lowgain at vdd
.subckt dlna rfinp rfinn rfoutp rfoutn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain
Vmap map gnd 0
Vman man gnd 0
Xcore rfinp rfinn rfoutp rfoutn gnd dlna_pad_core
XLd1p vcc c1p dlna_pad_coil
XLd1n vcc c1n dlna_pad_coil
XLd2p vcc c2p dlna_pad_coil
XLd2n vcc c2n dlna_pad_coil
B1p c1p gnd I=1m*(1 + v(lowgain)/{vdd})
B1n c1n gnd I=2m*(1 + v(lowgain)/{vdd})
B2p c2p gnd I=3m*(1 + v(lowgain)/{vdd})
B2n c2n gnd I=4m*(1 + v(lowgain)/{vdd})
Rlowgain lowgain gnd 1g
.ends dlna

* fixture parts that the decks use
Vsup vcc 0 {vdd}
Vlowgain dlg 0 0
Rlowgain dlg lowgain 1k

Xdlna rfinp rfinn rfoutp rfoutn vcc 0 0 0 0 0 0 0 lowgain dlna
