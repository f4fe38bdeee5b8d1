* a wiring capacitor with a fifth field
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 2e-15 m=2
.ends core
