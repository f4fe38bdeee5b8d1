* 10 dB pad in place of the amplifier

* matched 50 ohm T pad, so the output lies 10 dB below the available input power
.param pad_k={pwr(10, 10/20)} pad_series={50*(pad_k - 1)/(pad_k + 1)} pad_shunt={2*50*pad_k/(pad_k*pad_k - 1)}

.subckt pad_core in out gnd
R1 in b1 {pad_series}
R2 b1 gnd {pad_shunt}
R3 b1 out {pad_series}

* b2 rises 1 mV/ns above b1, so its drift is 1 mV for each ns of a quarter step
Bb2 b2 gnd V=v(b1) + 1e6*time
.ends pad_core

.subckt lna rfin rfout vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
Xcore rfin rfout gnd pad_core
.ends lna

Xlna rfin rfout 0 0 0 0 0 0 0 0 lna
