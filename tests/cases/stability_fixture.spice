* Stand-in fixture for the stability deck

.param vdd=1.2

* ideal supply through the package
Vsup sup 0 {vdd}
Rpkg sup pkg 0.1
Lpkg pkg vcc 1n

* trim drivers through 1 kohm, code 8
Vtrim3 dt3 0 {vdd}
Vtrim2 dt2 0 0
Vtrim1 dt1 0 0
Vtrim0 dt0 0 0
Rtrim3 dt3 trim3 1k
Rtrim2 dt2 trim2 1k
Rtrim1 dt1 trim1 1k
Rtrim0 dt0 trim0 1k

* stand-in amplifier
Xlna rfin rfout vcc 0 iref1 iref2 trim3 trim2 trim1 trim0 lna
