* a wiring value with both an exponent and a unit
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 1.43845e-15F
.ends core
