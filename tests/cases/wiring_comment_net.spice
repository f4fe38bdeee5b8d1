* ghost is named only in this comment
.subckt core a gnd
* Cw9 ghost gnd 1e-15
Cw0 a gnd 1e-15
.ends core
