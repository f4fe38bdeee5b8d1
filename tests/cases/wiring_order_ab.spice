* two unequal nets, lines in one order
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 a b 2e-16
Cw2 b gnd 3e-17
.ends core
