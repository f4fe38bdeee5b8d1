* a wiring value of inf
.subckt core a b gnd
Cw0 a gnd inf
Cw1 b gnd 2e-15
.ends core
