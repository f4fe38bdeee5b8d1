* a wiring value with a unit after its scale letter
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 1.5fF
.ends core
