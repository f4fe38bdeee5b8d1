* SPICE scale letters on wiring values
.subckt core a b c d e g gnd
Cw0 a gnd 1.5f
Cw1 b gnd 2P
Cw2 c gnd .25n
Cw3 d gnd 4u
Cw4 e gnd 5M
Cw5 g gnd 6
.ends core
