* cubic amplifier with its 1 dB point at -18 dBm

* The input is a matched 50 ohm, so an amplitude A at rfin is A^2/100 W of available power.
* The output a1 v - a3 v^3 reaches the 50 ohm load through 50 ohm, and a cubic loses 1 dB at
* A^2 = 4/3 (1 - 10^(-1/20)) a1/a3, which sets a3 for -18 dBm.
.param cubic_a1=4 cubic_a2={100*1e-3*pwr(10, -18/10)}
.param cubic_a3={4/3*(1 - pwr(10, -1/20))*cubic_a1/cubic_a2}

.subckt cubic_core in out gnd
Rin in gnd 50
Bdrive drive gnd V={2*cubic_a1}*v(in) - {2*cubic_a3}*v(in)*v(in)*v(in)
Rout drive out 50

* b1 and b2 copy the input, so neither drifts
Bb1 b1 gnd V=v(in)
Bb2 b2 gnd V=v(in)
.ends cubic_core

.subckt lna rfin rfout vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
Xcore rfin rfout gnd cubic_core
.ends lna

Xlna rfin rfout 0 0 0 0 0 0 0 0 lna
