* LNA with its coils

.include coil.spice

.subckt lna rfin rfout vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
Xcore in rfout e1 c1 f1 c2 f2 vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lna_core

* series base and emitter degeneration, input match
XLb1 rfin in coil l=0.175n
XLe1 e1 gnd coil l=0.115n

* stage one load and feedback, 3 GHz peak
XLd1 vcc c1 coil l=2.65n
XLf1 c1 f1 coil l=2.4n

* stage two load and feedback, 8 GHz peak and output match
XLd2 vcc c2 coil l=3.25n
XLf2 c2 f2 coil l=1.2n
.ends lna
