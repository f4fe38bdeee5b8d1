* Stand-in differential core of two memoryless cubics, the same in both modes

* Each input is a matched 50 ohm that the cubic senses, and each output a1 v + a3 v^3 drives its pin
* through 50 ohm. A cubic loses 1 dB at an amplitude v1 with v1^2 = 4/3 (1 - 10^(-1/20)) a1/|a3|,
* which sets a3 from cubic_v1, the amplitude at inp of the 1 dB point.
.param cubic_a1=1 cubic_v1=0.8
.param cubic_a3={-4/3*(1 - pwr(10, -1/20))*cubic_a1/(cubic_v1*cubic_v1)}

.subckt dlna_core inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain

* halves
Rip inp gnd 50
Rin inn gnd 50
Bdrivep drivep gnd V={2*cubic_a1}*v(inp) + {2*cubic_a3}*v(inp)*v(inp)*v(inp)
Bdriven driven gnd V={2*cubic_a1}*v(inn) + {2*cubic_a3}*v(inn)*v(inn)*v(inn)
Rop drivep outp 50
Ron driven outn 50

* bias nodes at 0 V, so that none drifts
Rb1p b1p gnd 1k
Rb1n b1n gnd 1k
Rb2p b2p gnd 1k
Rb2n b2n gnd 1k

* stage currents of 1, 2, 3 and 4 uA from the collector coils
I1p c1p gnd 1u
I1n c1n gnd 2u
I2p c2p gnd 3u
I2n c2n gnd 4u

* bypass line ends, held at 0 V as the core holds them
Rmap map gnd 18k
Rman man gnd 18k

* pin loads
Rref1 iref1 gnd 1k
Rref2 iref2 gnd 1k
Rmode lowgain gnd 100k

.ends dlna_core
