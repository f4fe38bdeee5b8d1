* a wiring capacitor without a value
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd
.ends core
