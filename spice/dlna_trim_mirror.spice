* Differential stage-one trim mirror

.subckt dlna_trim_mirror iref1 b1p b1n trim3 trim2 trim1 trim0 vcc gnd

* bias feeds to Q1p and Q1n, 2 kohm rppd each
XRb1p iref1 b1p gnd rppd w=0.5u l=3.62u
XRb1n iref1 b1n gnd rppd w=0.5u l=3.62u

* replica decoupling, 2 pF
XCr iref1 gnd cap_cmim w=36.5u l=36.5u

* fixed replica, 8 units, base resistor Rb1 x 40/8
* Each unit mirrors into both Q1s, so a half's ratio is 40 over the units on.
XRf iref1 gf gnd rppd w=0.5u l=19.2u
XQf0 iref1 gf gnd gnd npn13G2 Nx=1
XQf1 iref1 gf gnd gnd npn13G2 Nx=1
XQf2 iref1 gf gnd gnd npn13G2 Nx=1
XQf3 iref1 gf gnd gnd npn13G2 Nx=1
XQf4 iref1 gf gnd gnd npn13G2 Nx=1
XQf5 iref1 gf gnd gnd npn13G2 Nx=1
XQf6 iref1 gf gnd gnd npn13G2 Nx=1
XQf7 iref1 gf gnd gnd npn13G2 Nx=1

* switched units
* A bit at vcc turns its PMOS pass device off and its NMOS clamps the units' bases to ground.

* bit 0, 1 unit, Rb1 x 40
XP0 s0 trim0 iref1 vcc sg13_lv_pmos w=4u l=0.13u
XR0 s0 g0 gnd rppd w=0.5u l=155.56u
XN0 g0 trim0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XQ0a iref1 g0 gnd gnd npn13G2 Nx=1

* bit 1, 2 units, Rb1 x 20
XP1 s1 trim1 iref1 vcc sg13_lv_pmos w=4u l=0.13u
XR1 s1 g1 gnd rppd w=0.5u l=77.64u
XN1 g1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XQ1a iref1 g1 gnd gnd npn13G2 Nx=1
XQ1b iref1 g1 gnd gnd npn13G2 Nx=1

* bit 2, 4 units, Rb1 x 10
XP2 s2 trim2 iref1 vcc sg13_lv_pmos w=4u l=0.13u
XR2 s2 g2 gnd rppd w=0.5u l=38.68u
XN2 g2 trim2 gnd gnd sg13_lv_nmos w=1u l=0.13u
XQ2a iref1 g2 gnd gnd npn13G2 Nx=1
XQ2b iref1 g2 gnd gnd npn13G2 Nx=1
XQ2c iref1 g2 gnd gnd npn13G2 Nx=1
XQ2d iref1 g2 gnd gnd npn13G2 Nx=1

* bit 3, 8 units, Rb1 x 40/8
XP3 s3 trim3 iref1 vcc sg13_lv_pmos w=4u l=0.13u
XR3 s3 g3 gnd rppd w=0.5u l=19.2u
XN3 g3 trim3 gnd gnd sg13_lv_nmos w=1u l=0.13u
XQ3a iref1 g3 gnd gnd npn13G2 Nx=1
XQ3b iref1 g3 gnd gnd npn13G2 Nx=1
XQ3c iref1 g3 gnd gnd npn13G2 Nx=1
XQ3d iref1 g3 gnd gnd npn13G2 Nx=1
XQ3e iref1 g3 gnd gnd npn13G2 Nx=1
XQ3f iref1 g3 gnd gnd npn13G2 Nx=1
XQ3g iref1 g3 gnd gnd npn13G2 Nx=1
XQ3h iref1 g3 gnd gnd npn13G2 Nx=1

.ends dlna_trim_mirror
