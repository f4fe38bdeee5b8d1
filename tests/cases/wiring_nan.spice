* a wiring value of nan
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd nan
.ends core
