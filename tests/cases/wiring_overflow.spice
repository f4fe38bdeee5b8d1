* a wiring value past the double range
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 1e999
.ends core
