* a wiring capacitor over two lines
.subckt core a b gnd
Cw0 a b
+ 1e-15
Cw1 a gnd 4e-15
.ends core
