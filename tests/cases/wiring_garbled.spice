* a wiring value that is not a number
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 2.O4e-15
.ends core
