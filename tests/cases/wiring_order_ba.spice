* two unequal nets, the lines and their nets in the other order
.subckt core a b gnd
Cw0 gnd b 3e-17
Cw1 b a 2e-16
Cw2 gnd a 1e-15
.ends core
