* Differential stage one, one half

.subckt dlna_stage1 in b1 e1 c1 f1 gnd

* input coupling, 4 pF, 13 ohm at 3.1 GHz
XCin in b1 cap_cmim w=51.6u l=51.6u

* Q1, 40 emitter units as forty Nx=1 devices, 2.6 mA at code 8
* In low gain the idle Q1 loads inp with its zero-bias junctions. Sixty units, as in lna, held
* low-gain Sdd11 at -8 dB; forty reach -10 dB.
* The kit draws each device's area with a 10 % sigma whatever its Nx, and the halves' Q1 currents
* set Scd21, so every unit is a device of its own.
XQ1u00 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u01 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u02 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u03 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u04 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u05 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u06 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u07 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u08 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u09 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u10 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u11 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u12 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u13 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u14 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u15 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u16 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u17 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u18 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u19 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u20 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u21 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u22 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u23 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u24 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u25 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u26 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u27 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u28 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u29 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u30 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u31 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u32 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u33 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u34 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u35 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u36 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u37 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u38 c1 b1 e1 gnd npn13G2 Nx=1
XQ1u39 c1 b1 e1 gnd npn13G2 Nx=1

* shunt feedback, 255 ohm, with Lf1 sets Sdd11 and the 3 GHz peak
XRf1 f1 x1 gnd rppd w=2u l=1.7u

* feedback blocking, 1.2 pF
XCf1 x1 b1 cap_cmim w=28.2u l=28.2u

.ends dlna_stage1
