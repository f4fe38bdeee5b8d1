* net names in mixed case
.SUBCKT Core B1 gnd
CW0 B1 GND 1e-15
Cw1 b1 gnd 2e-15
.ENDS Core
