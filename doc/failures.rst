Design failures
===============

Each failure met while the first cut was designed, with its cause and fix.
Figures are from ngspice on the schematic at the corner named.

Too much gain with the planned sizes
------------------------------------

With the plan's currents, Rf1 of 300 ohm and Rf2 of 250 ohm, S21 was 27 dB at
3.1 GHz and fell to 22.5 dB at 10.6 GHz (tt, code 8). Lowering the feedback
resistors to bring it to 16.5 dB raised the noise figure past 4 dB and broke
S22.

Cause: gm1 of 0.17 S and gm2 of 0.29 S are far above what a matched
shunt-feedback stage needs for 8 dB, so the excess gain must be shed
somewhere.

Fix: each Q2 device has a 22 ohm rppd emitter ballast (7.3 ohm in all), which
brings gm2 to about 0.1 S and linearises the output. The stage-two replica
units carry 220 ohm emitter resistors of the same length, so the ratio of 10
holds. Stage one keeps its inductive degeneration, which adds no noise.

Coupling capacitors sized a million times too large
---------------------------------------------------

The first netlist showed S11 of -1 dB and S22 of -1.7 dB at 3.1 GHz, and K
below 0 at every code.

Cause: the sizing script that turned capacitance into a cap_cmim side gave
the side in metres where the netlist takes micrometres, so every coupling
capacitor in the sizing runs was effectively a short.

Fix: the script was corrected, the passives were sized again with real plate
sizes, and the netlist now carries 4 pF for Cin and Cc, 1.2 pF for Cf1,
0.93 pF for Cf2 and 1.75 pF for Cout.

Trim reach short of 1.5 dB
--------------------------

The reach of band-average S21 from code 8 to codes 0 and 15 at tt was found
short three times while the passives were sized. These attempts ran in the
sizing runs with the capacitor error above, so their figures are of a circuit
with shorted coupling capacitors.

=========  ================================================  ==========
Attempt    Sizing                                            Reach, dB
=========  ================================================  ==========
1          Le1 0.3 nH, Q2 ballast 10.8 ohm                   -0.91, +0.84
2          Le1 0.34 nH, Q2 ballast 8.9 ohm                   -1.11, +1.07
3          Le1 0.14 nH, Q2 ballast 7.0 ohm                   -1.42, +1.40
=========  ================================================  ==========

Cause: inductive degeneration of stage one makes its gain depend little on
I1, so the trim moves little.

Fix: Le1 of 0.115 nH and the gain shed in stage two instead. The reach is now
-1.59 and +1.64 dB with S11 of -10.2 and -10.4 dB at the end codes.

Stage two out of headroom at ss_cold
------------------------------------

With Ld2 of 4.07 nH and the ballast, Vbc of Q2 was -0.03 V at ss_cold and the
iref2 pin sat at 0.98 V.

Cause: the ballast and Ld2's series loss both take voltage from Q2's
collector-base margin.

Fix: Ld2 is 3.25 nH and the ballast 7.3 ohm. Vbc of Q2 is now -0.09 V and the
iref2 pin 0.95 V at ss_cold.

K below 1 near 40 GHz
---------------------

K fell to 0.89 at 40 GHz at ff_cold, code 15, where S21 was still 10 dB.

Cause: the npn13G2 devices keep gain far above the band, and nothing in
stage two damps it.

Fix: a 20 ohm rppd base stopper in front of each Q2 device. K is now at least
1.19 over 0.1 to 40 GHz at every corner and code, and the noise figure rose
by 0.1 dB.

Bench reference mirror out of compliance
----------------------------------------

A PMOS mirror on the amplifier's own supply delivered 12 % less than its
reference into a pin at 0.98 V at ss_cold.

Cause: 0.16 V across the output device is not enough for a short-channel
PMOS to stay in saturation.

Fix: the bench's reference mirrors run from a 1.3 V rail of their own with
wide devices of 2 um length, which stay within 2 % up to the pins' 1.0 V.
