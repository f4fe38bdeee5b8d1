* differential cubic amplifier with its 1 dB point at -12 dBm

* Each input is a matched 50 ohm, so an amplitude A at each input is A^2/50 W of available
* differential power. Each output a1 v + a3 v^3 reaches its 50 ohm load through 50 ohm, and a cubic
* loses 1 dB at A^2 = 4/3 (1 - 10^(-1/20)) a1/|a3|, which sets a3 for the 1 dB point.
.param vdd=1.2
.param cubic_p1db_dbm=-12
.param cubic_a1=4 cubic_a2={50*1e-3*pwr(10, cubic_p1db_dbm/10)}
.param cubic_a3={-4/3*(1 - pwr(10, -1/20))*cubic_a1/cubic_a2}

.subckt dlna_cubic_half in out gnd
Rin in gnd 50
Bdrive drive gnd V={2*cubic_a1}*v(in) + {2*cubic_a3}*v(in)*v(in)*v(in)
Rout drive out 50
.ends dlna_cubic_half

* bias nodes copy the inputs, so none drifts
.subckt dlna_cubic_core inp inn outp outn gnd
Xhalfp inp outp gnd dlna_cubic_half
Xhalfn inn outn gnd dlna_cubic_half
Bb1p b1p gnd V=v(inp)
Bb1n b1n gnd V=v(inn)
Bb2p b2p gnd V=v(inp)
Bb2n b2n gnd V=v(inn)
.ends dlna_cubic_core

* collector coil
.subckt dlna_cubic_coil a b
L1 a b 1n
.ends dlna_cubic_coil

* stage currents of 1 mA
.subckt dlna rfinp rfinn rfoutp rfoutn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain
Vmap map gnd 0
Vman man gnd 0
Xcore rfinp rfinn rfoutp rfoutn gnd dlna_cubic_core
XLd1p vcc c1p dlna_cubic_coil
XLd1n vcc c1n dlna_cubic_coil
XLd2p vcc c2p dlna_cubic_coil
XLd2n vcc c2n dlna_cubic_coil
I1p c1p gnd 1m
I1n c1n gnd 1m
I2p c2p gnd 1m
I2n c2n gnd 1m
Rlowgain lowgain gnd 1g
.ends dlna

* fixture parts that the decks use
Vsup vcc 0 {vdd}
Vlowgain dlg 0 0
Rlowgain dlg lowgain 1k

Xdlna rfinp rfinn rfoutp rfoutn vcc 0 0 0 0 0 0 0 lowgain dlna
