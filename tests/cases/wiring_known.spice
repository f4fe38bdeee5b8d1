* wiring sums with a known answer per net
.subckt core in b1 c1 vcc gnd
X0 c1 b1 e1 gnd npn13G2 Nx=10
X1 in b1 cap_cmim w=10u l=10u
X2 e1 tail gnd rppd w=1u l=2u b=0
Cw0 b1 c1 1.5e-15
Cw1 b1 gnd 2e-14
Cw2 c1 gnd 3.25e-15
Cw3 in gnd 4e-16
Cw4 b1 in 7e-17
Cw5 e1 c1 8.1e-18
.ends core
