* Differential LNA with its coils

.include coil.spice

.subckt dlna rfinp rfinn rfoutp rfoutn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain
Xcore inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain dlna_core

* leads from the core's devices to its coil terminals and RF pins
* Each is the drawn lead of dlna_core by Grover's formula for a bar, since the extraction holds
* capacitance only. Half n is half p mirrored, so its leads are the same.
Linp_lead inpx inp 13.1p
Le1p_lead e1p e1px 8.0p
Lc1p_lead c1p c1px 18.0p
Lf1p_lead f1p f1px 3.3p
Lc2p_lead c2p c2px 15.8p
Lf2p_lead f2p f2px 2.2p
Loutp_lead outp outpx 1.6p
Linn_lead innx inn 13.1p
Le1n_lead e1n e1nx 8.0p
Lc1n_lead c1n c1nx 18.0p
Lf1n_lead f1n f1nx 3.3p
Lc2n_lead c2n c2nx 15.8p
Lf2n_lead f2n f2nx 2.2p
Loutn_lead outn outnx 1.6p

* stage-two emitter returns, which meet the replica's at one ground point
* The resistances are the drawn returns' vias and sheets at the kit's typical values: twenty unit
* stacks and the TopMetal2 sheet of each Q2, and the replica's bus to e2r, each with the Via1 inside
* the npn13G2 cell (1.1 ohm a unit).
Le2p_lead e2p e2px 9.4p
Re2p_lead e2px gnd 0.29
Le2n_lead e2n e2nx 9.4p
Re2n_lead e2nx gnd 0.29
Re2r_lead e2r gnd 0.70

* bypass line from m's input end to its output end, outside the core along its outer edge
* 313 um of 10 um TopMetal2 with the drawn leads of both ends, as a pi of its L, R and C.
Cmap_line map gnd 15f
Lmp_line map mpx 0.29n
Rmp_line mpx mbp 0.34
Cmbp_line mbp gnd 15f
Cman_line man gnd 15f
Lmn_line man mnx 0.29n
Rmn_line mnx mbn 0.34
Cmbn_line mbn gnd 15f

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
