* wiring capacitors without a .subckt
Cw0 a gnd 1e-15
Cw1 b gnd 2e-15
.end
