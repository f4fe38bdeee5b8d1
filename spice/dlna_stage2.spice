* Differential stage two, one half

.subckt dlna_stage2 c1 b2 c2 f2 out hg gnd

* interstage coupling, 4 pF
XCc c1 b2 cap_cmim w=51.6u l=51.6u

* base stoppers, 100 ohm each, 10 ohm in all as in lna
XRs2a b2 q2a gnd rppd w=2u l=0.5u
XRs2b b2 q2b gnd rppd w=2u l=0.5u
XRs2c b2 q2c gnd rppd w=2u l=0.5u
XRs2d b2 q2d gnd rppd w=2u l=0.5u
XRs2e b2 q2e gnd rppd w=2u l=0.5u
XRs2f b2 q2f gnd rppd w=2u l=0.5u
XRs2g b2 q2g gnd rppd w=2u l=0.5u
XRs2h b2 q2h gnd rppd w=2u l=0.5u
XRs2i b2 q2i gnd rppd w=2u l=0.5u
XRs2j b2 q2j gnd rppd w=2u l=0.5u

* Q2, 20 emitter units as ten Nx=2 devices, 3.6 mA, no ballast
* At half of lna's current gm2 is near the 0.1 S that lna's ballast set, so the ballast is left out.
* Twenty units rather than lna's thirty keep the current density, and fT, up at ss and 85 C, where
* thirty lost 2.3 dB of Sdd21 from 4.6 to 10.6 GHz. The kit draws each device's area with a 10 %
* sigma whatever its Nx, and Q2's mismatch between the halves sets Scd21, so Q2 is ten devices.
XQ2a c2 q2a gnd gnd npn13G2 Nx=2
XQ2b c2 q2b gnd gnd npn13G2 Nx=2
XQ2c c2 q2c gnd gnd npn13G2 Nx=2
XQ2d c2 q2d gnd gnd npn13G2 Nx=2
XQ2e c2 q2e gnd gnd npn13G2 Nx=2
XQ2f c2 q2f gnd gnd npn13G2 Nx=2
XQ2g c2 q2g gnd gnd npn13G2 Nx=2
XQ2h c2 q2h gnd gnd npn13G2 Nx=2
XQ2i c2 q2i gnd gnd npn13G2 Nx=2
XQ2j c2 q2j gnd gnd npn13G2 Nx=2

* shunt feedback, 147 ohm, with Lf2 sets Sdd22 and the 8 GHz peak
* Without lna's ballast the stage needs the larger Rf2 to raise its output resistance to 50 ohm.
XRf2 f2 x2 gnd rppd w=4u l=2.0u

* feedback blocking, 0.93 pF
XCf2 x2 b2 cap_cmim w=24.9u l=24.9u

* output coupling, 1.75 pF
XCout c2 co cap_cmim w=34.1u l=34.1u

* output switch, on in high gain
* 32 um at Vgs = vcc is about 19 ohm, which Rf2 absorbs in the output match; a wider switch loads outp in low gain.
XSo co hg out gnd sg13_lv_nmos w=32u l=0.13u ng=4

* switch channel held at 0 V, so that the switch sees Vgs = vcc
XRo co gnd gnd rppd w=0.5u l=36u

* wire load, estimated
XWco co gnd cparasitic c=10f

.ends dlna_stage2
