* the RF nets of lna_core without f2
.subckt lna_core in out e1 c1 f1 c2 vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
X0 in b1 cap_cmim w=51.6u l=51.6u
X1 c1 b2 cap_cmim w=51.6u l=51.6u
Cw0 in b1 1e-15
Cw1 in gnd 2e-14
Cw2 b1 gnd 6.1e-14
Cw3 e1 gnd 1.5e-14
Cw4 c1 b2 3e-15
Cw5 c1 gnd 3e-14
Cw6 f1 gnd 9f
Cw7 b2 gnd 5.5e-14
Cw8 c2 gnd 3e-14
Cw10 out gnd 2e-14
.ends lna_core
