* Differential LNA with its coils

.include coil.spice

.subckt dlna rfinp rfinn rfoutp rfoutn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain
Xcore inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain dlna_core

* leads from the core's devices to its coil terminals and RF pins
* These are lna's drawn leads by Grover's formula for a bar, until the core is drawn.
Linp_lead inpx inp 2.4p
Le1p_lead e1p e1px 2.8p
Lc1p_lead c1p c1px 40.6p
Lf1p_lead f1p f1px 2.1p
Lc2p_lead c2p c2px 32.1p
Lf2p_lead f2p f2px 2.1p
Loutp_lead outp outpx 1.9p
Linn_lead innx inn 2.4p
Le1n_lead e1n e1nx 2.8p
Lc1n_lead c1n c1nx 40.6p
Lf1n_lead f1n f1nx 2.1p
Lc2n_lead c2n c2nx 32.1p
Lf2n_lead f2n f2nx 2.1p
Loutn_lead outn outnx 1.9p

* stage-two emitter returns, which meet the replica's at one ground point
Le2p_lead e2p e2px 5p
Re2p_lead e2px gnd 0.1
Le2n_lead e2n e2nx 5p
Re2n_lead e2nx gnd 0.1
Re2r_lead e2r gnd 0.2

* bypass line from m's input end to its output end, outside the core, as a pi of its L and C
Cmap_line map gnd 12f
Lmp_line map mbp 0.21n
Cmbp_line mbp gnd 12f
Cman_line man gnd 12f
Lmn_line man mbn 0.21n
Cmbn_line mbn gnd 12f

* series base and emitter degeneration, input match
* Lb1 tunes out the capacitance that the off bypass adds at inp, and with the bypass line it sets the
* low-gain match at 10.6 GHz. Le1 is above lna's because Q1's
* lower current density lowers fT, and with it the input's real part, most at code 0.
XLb1p rfinp inpx coil l=0.5n
XLe1p e1px gnd coil l=0.14n
XLb1n rfinn innx coil l=0.5n
XLe1n e1nx gnd coil l=0.14n

* stage one loads and feedback, 3 GHz peak
XLd1p vcc c1px coil l=2.65n
XLf1p c1px f1px coil l=1.5n
XLd1n vcc c1nx coil l=2.65n
XLf1n c1nx f1nx coil l=1.5n

* stage two loads and feedback, 8 GHz peak and output match
XLd2p vcc c2px coil l=2.8n
XLf2p c2px f2px coil l=1.5n
XLd2n vcc c2nx coil l=2.8n
XLf2n c2nx f2nx coil l=1.5n

* output coils, which tune out the switches' capacitance at outp in low gain
XLop outpx rfoutp coil l=0.4n
XLon outnx rfoutn coil l=0.4n
.ends dlna
