* Stage two

.subckt stage2 c1 b2 c2 f2 out gnd

* interstage coupling, 4 pF
XCc c1 b2 cap_cmim w=51.6u l=51.6u

* base stoppers, 20 ohm each; hold K above 1.2 near 40 GHz at ff_cold
XRs2a b2 q2a gnd rppd w=10u l=0.5u
XRs2b b2 q2b gnd rppd w=10u l=0.5u
XRs2c b2 q2c gnd rppd w=10u l=0.5u

* Q2, 30 emitter units as three Nx=10 devices, 7.5 mA
XQ2a c2 q2a e2a gnd npn13G2 Nx=10
XQ2b c2 q2b e2b gnd npn13G2 Nx=10
XQ2c c2 q2c e2c gnd npn13G2 Nx=10

* emitter ballast, 22 ohm each, 7.3 ohm in all
* It brings gm2 from 0.29 to about 0.1 S, which sheds the excess gain of 7.5 mA and linearises the output.
XRe2a e2a gnd gnd rppd w=10u l=0.58u
XRe2b e2b gnd gnd rppd w=10u l=0.58u
XRe2c e2c gnd gnd rppd w=10u l=0.58u

* shunt feedback, 100 ohm, with Lf2 sets S22 and the 8 GHz peak
XRf2 f2 x2 gnd rppd w=4u l=1.27u

* feedback blocking, 0.93 pF
XCf2 x2 b2 cap_cmim w=24.9u l=24.9u

* output coupling, 1.75 pF
XCout c2 out cap_cmim w=34.1u l=34.1u

.ends stage2
