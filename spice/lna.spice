* LNA with its coils

.include coil.spice

.subckt lna rfin rfout vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
Xcore in out e1 c1 f1 c2 f2 vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lna_core

* drawn leads from the core's devices to its coil terminals and RF pins
* The extraction holds capacitance only, so each lead's inductance is entered here, from its drawn
* length l and width w by Grover's formula for a bar, L = 0.2 l (ln(2l/(w+t)) + 0.5 + (w+t)/(3l)) nH
* with l, w and t in mm and t = 3 um.
Lin_lead inx in 2.4p
Le1_lead e1 e1x 2.8p
Lc1_lead c1 c1x 40.6p
Lf1_lead f1 f1x 2.1p
Lc2_lead c2 c2x 32.1p
Lf2_lead f2 f2x 2.1p
Lout_lead out rfout 1.9p

* series base and emitter degeneration, input match
XLb1 rfin inx coil l=0.175n
XLe1 e1x gnd coil l=0.115n

* stage one load and feedback, 3 GHz peak
XLd1 vcc c1x coil l=2.65n
XLf1 c1x f1x coil l=2.4n

* stage two load and feedback, 8 GHz peak and output match
XLd2 vcc c2x coil l=3.25n
XLf2 c2x f2x coil l=1.2n
.ends lna
