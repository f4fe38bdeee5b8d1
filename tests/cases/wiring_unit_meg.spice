* a wiring value in meg, which is not a scale letter taken here
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 2meg
.ends core
