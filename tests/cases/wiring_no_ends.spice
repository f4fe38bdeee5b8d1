* a netlist cut off before its .ends
.subckt core a b gnd
Cw0 a gnd 1e-15
Cw1 b gnd 2e-15
