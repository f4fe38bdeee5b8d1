* two cells, where a flat netlist has one
.subckt core a gnd
Cw0 a gnd 1e-15
.ends core
.subckt other a gnd
Cw0 a gnd 2e-15
.ends other
