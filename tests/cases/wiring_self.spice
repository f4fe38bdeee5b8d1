* a wiring capacitor with both ends on one net
.subckt core a gnd
Cw0 a a 1e-15
Cw1 a gnd 2e-15
.ends core
