* Differential stage two, one half

.subckt dlna_stage2 c1 b2 c2 f2 e2 out hg gnd

* interstage coupling, 4 pF
XCc c1 b2 cap_cmim w=51.6u l=51.6u

* base stoppers, 200 ohm each, 10 ohm in all as in lna
XRs2u00 b2 q2u00 gnd rppd w=1u l=0.5u
XRs2u01 b2 q2u01 gnd rppd w=1u l=0.5u
XRs2u02 b2 q2u02 gnd rppd w=1u l=0.5u
XRs2u03 b2 q2u03 gnd rppd w=1u l=0.5u
XRs2u04 b2 q2u04 gnd rppd w=1u l=0.5u
XRs2u05 b2 q2u05 gnd rppd w=1u l=0.5u
XRs2u06 b2 q2u06 gnd rppd w=1u l=0.5u
XRs2u07 b2 q2u07 gnd rppd w=1u l=0.5u
XRs2u08 b2 q2u08 gnd rppd w=1u l=0.5u
XRs2u09 b2 q2u09 gnd rppd w=1u l=0.5u
XRs2u10 b2 q2u10 gnd rppd w=1u l=0.5u
XRs2u11 b2 q2u11 gnd rppd w=1u l=0.5u
XRs2u12 b2 q2u12 gnd rppd w=1u l=0.5u
XRs2u13 b2 q2u13 gnd rppd w=1u l=0.5u
XRs2u14 b2 q2u14 gnd rppd w=1u l=0.5u
XRs2u15 b2 q2u15 gnd rppd w=1u l=0.5u
XRs2u16 b2 q2u16 gnd rppd w=1u l=0.5u
XRs2u17 b2 q2u17 gnd rppd w=1u l=0.5u
XRs2u18 b2 q2u18 gnd rppd w=1u l=0.5u
XRs2u19 b2 q2u19 gnd rppd w=1u l=0.5u

* Q2, 20 emitter units as twenty Nx=1 devices, 3.6 mA, no ballast
* At half of lna's current gm2 is near the 0.1 S that lna's ballast set, so the ballast is left out.
* Twenty units rather than lna's thirty keep the current density, and fT, up at ss and 85 C, where
* thirty lost 2.3 dB of Sdd21 from 4.6 to 10.6 GHz. The kit draws each device's area with a 10 %
* sigma whatever its Nx, and Q2's mismatch between the halves sets Scd21, so every unit is a device.
* The emitters leave the core on e2, which returns to ground outside with the replica's emitters.
XQ2u00 c2 q2u00 e2 gnd npn13G2 Nx=1
XQ2u01 c2 q2u01 e2 gnd npn13G2 Nx=1
XQ2u02 c2 q2u02 e2 gnd npn13G2 Nx=1
XQ2u03 c2 q2u03 e2 gnd npn13G2 Nx=1
XQ2u04 c2 q2u04 e2 gnd npn13G2 Nx=1
XQ2u05 c2 q2u05 e2 gnd npn13G2 Nx=1
XQ2u06 c2 q2u06 e2 gnd npn13G2 Nx=1
XQ2u07 c2 q2u07 e2 gnd npn13G2 Nx=1
XQ2u08 c2 q2u08 e2 gnd npn13G2 Nx=1
XQ2u09 c2 q2u09 e2 gnd npn13G2 Nx=1
XQ2u10 c2 q2u10 e2 gnd npn13G2 Nx=1
XQ2u11 c2 q2u11 e2 gnd npn13G2 Nx=1
XQ2u12 c2 q2u12 e2 gnd npn13G2 Nx=1
XQ2u13 c2 q2u13 e2 gnd npn13G2 Nx=1
XQ2u14 c2 q2u14 e2 gnd npn13G2 Nx=1
XQ2u15 c2 q2u15 e2 gnd npn13G2 Nx=1
XQ2u16 c2 q2u16 e2 gnd npn13G2 Nx=1
XQ2u17 c2 q2u17 e2 gnd npn13G2 Nx=1
XQ2u18 c2 q2u18 e2 gnd npn13G2 Nx=1
XQ2u19 c2 q2u19 e2 gnd npn13G2 Nx=1

* shunt feedback, 147 ohm, with Lf2 sets Sdd22 and the 8 GHz peak
* Without lna's ballast the stage needs the larger Rf2 to raise its output resistance to 50 ohm.
XRf2 f2 x2 gnd rppd w=4u l=2.0u

* feedback blocking, 0.93 pF
XCf2 x2 b2 cap_cmim w=24.9u l=24.9u

* output coupling, 1.75 pF
XCout c2 co cap_cmim w=34.1u l=34.1u

* output switch, on in high gain
* 64 um at Vgs = vcc is about 10 ohm; the output coil tunes out its capacitance at outp in low gain.
XSo co hg out gnd sg13_lv_nmos w=64u l=0.13u ng=8

* switch channel held at 0 V, so that the switch sees Vgs = vcc
XRo co gnd gnd rppd w=0.5u l=36u

.ends dlna_stage2
