* Differential stage one, one half

.subckt dlna_stage1 in b1 e1 c1 f1 gnd

* input coupling, 4 pF, 13 ohm at 3.1 GHz
XCin in b1 cap_cmim w=51.6u l=51.6u

* Q1, 40 emitter units as ten Nx=4 devices, 2.6 mA at code 8
* In low gain the idle Q1 loads inp with its zero-bias junctions. Sixty units, as in lna, held
* low-gain Sdd11 at -8 dB; forty reach -10 dB.
* The kit draws each device's area with a 10 % sigma whatever its Nx, so the halves match as well
* as the count of devices allows.
XQ1a c1 b1 e1 gnd npn13G2 Nx=4
XQ1b c1 b1 e1 gnd npn13G2 Nx=4
XQ1c c1 b1 e1 gnd npn13G2 Nx=4
XQ1d c1 b1 e1 gnd npn13G2 Nx=4
XQ1e c1 b1 e1 gnd npn13G2 Nx=4
XQ1f c1 b1 e1 gnd npn13G2 Nx=4
XQ1g c1 b1 e1 gnd npn13G2 Nx=4
XQ1h c1 b1 e1 gnd npn13G2 Nx=4
XQ1i c1 b1 e1 gnd npn13G2 Nx=4
XQ1j c1 b1 e1 gnd npn13G2 Nx=4

* shunt feedback, 255 ohm, with Lf1 sets Sdd11 and the 3 GHz peak
XRf1 f1 x1 gnd rppd w=2u l=1.7u

* feedback blocking, 1.2 pF
XCf1 x1 b1 cap_cmim w=28.2u l=28.2u

.ends dlna_stage1
