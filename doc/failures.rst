Design failures
===============

Each failure met while the circuit was designed and drawn, with its cause and
fix. Figures are from ngspice on the schematic at the corner named, unless a
section says otherwise.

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

Q1 devices too close
--------------------

The failures from here on were met while the core was drawn with
``layout/lna_core.py``. Each was found by the kit's KLayout DRC deck or by
``signoff run signoff/lna_core.toml --only drc,lvs``, and each is fixed in the
script.

At a pitch of 7.4 um the pSD outlines of neighbouring Q1 devices were 0.29 um
apart, under the 0.31 um of pSD.b.

Cause: the npn13G2 cell carries a pSD frame 7.11 um wide when it is turned,
which the first pitch did not allow for.

Fix: Q1's devices sit at a pitch of 7.5 um.

Top-plate straps beside the MIM
-------------------------------

Straps on TopMetal1 from Rf1 and Rf2 to the top plates of Cf1 and Cf2 broke
MIM.e (TopMetal1 within 0.6 um of MIM) and TM1.b (TopMetal1 space).

Cause: the cmim cell draws its TopMetal1 plate inset from the MIM edge by
0.03 to 0.5 um, depending on the size, so a strap that starts at the MIM edge
leaves a thin gap to the plate and touches the MIM's outline.

Fix: every top plate is reached from TopMetal2 through TopVia2 over the plate's
inside, and no TopMetal1 comes within 0.6 um of a MIM outside its plate.

Vias off grid and overlapping
-----------------------------

Via arrays centred on a terminal fell off the 5 nm grid, and two stacks drawn
at the same place gave merged vias of the wrong size (V1.a, V3.a).

Cause: the via array was centred without snapping, the ground trunk of the
replica array repeated the vias of the ground bar, and the trim array's lowest
row put its base tracks on the bank's group lines.

Fix: the via origins are snapped to the grid, each place gets one stack, and the
array starts 2 um higher so that its tracks clear the group lines.

Small pads
----------

The Metal2 pad of a one-via stack on a resistor head was under the 0.144 um2 of
M2.d, and the dummy pads of the stage-two replica came within 0.13 um of the
emitter's Metal1 (M1.b).

Cause: the pads were drawn at the size of the contact they land on, and the
turned npn13G2 carries an emitter Metal1 bar under its Metal2.

Fix: the head stacks are grown by 0.1 um on each side, and the dummy pads are
moved 0.1 um outwards.

Opens found by LVS
------------------

The first LVS run found three stage-two emitter resistors whose ground ends
were open and four trim groups split in two.

Cause: the ground line of the stage-two replica was drawn at a guessed contact
height 1 um below the real one, and the NMOS clamps' lines ran to the first
segment of each bank resistor instead of to the group line.

Fix: the ground line covers the resistors' lower contacts, and each clamp's
line runs to its group's line.

Model gain fit pulled apart by its own ports
--------------------------------------------

The first model divided the transistors' S21 by the voltage shares of a
fitted series R-L-C input and output before fitting the poles, so that the
fitted transfer would sit between the two port impedances. The fit then
missed S21 by up to 54 dB in the band at tt.

Cause: a series R-L-C holds the ports' impedance only in the band. Below
1 GHz its series capacitor makes the input share tiny, so the divided target
grew without bound there and the pole fit chased it.

Fix: the model drives its gain from the incident wave, V(in) + 50 I(in),
which is the source EMF, and its output is a 50 ohm wave port whose S22 is
taken from the fitted output impedance. S21 is then fitted directly, and
neither port's impedance enters it. The fit misses S21 by at most 0.14 dB in
the band at tt.

Port reactance with a negative inductance
-----------------------------------------

The first port fit took the series inductance and elastance by plain least
squares. At tt the input came out at -50 pH, which a passive model cannot
hold.

Cause: the input reactance is nearly flat across the band (-16 to -6 ohm),
and a series inductor and capacitor can only follow it as a curve that bends
the other way.

Fix: the fit tries both elements, each alone and neither, and keeps the best
set with no negative element. The input at tt is 37.6 ohm in series with
2.55 pF, and S11 of the model lies within 1.5 dB of the transistors' in the
band.

Pole pairs 2 pi too high
------------------------

The first fit put the low pole pair at 11.5 GHz and the high one at 90 GHz,
and the model's S21 missed by 23 dB.

Cause: the fit scaled s by 10 GHz where it should have scaled it by
2 pi 10 GHz, so every root came back multiplied by 2 pi.

Fix: s is scaled by 2 pi 10 GHz in both the fit and the conversion of its
roots. The tests of ``tests/test_fit.py`` recover a known pair of pole pairs
to 1e-4, which catches such a factor.

Differential version
--------------------

The failures from here on were met while the differential ``dlna`` was sized,
on the schematic of ``dlna_core`` with estimated wire loads, with
``signoff sim signoff/dlna.toml`` and with scratch decks of the same circuit.

Bypass and output switches spoil both matches
---------------------------------------------

With 160 um series switches in each bypass and a 96 um output switch, high-gain
Sdd11 rose to -6.2 dB and Sdd22 to -6.6 dB at tt, and low-gain Sdd11 and Sdd22
reached -4.3 dB at 10.6 GHz. The output switch alone cost 1.1 dB of Sdd21.

Cause: the switches' junction and off capacitance sits on inp and outp in
both modes, and lna's Rf2 of 100 ohm left stage two's output resistance under
50 ohm once its ballast was gone.

Fix: 40 um switches in the bypass and at the output, Rf2 of 147 ohm, Lf2 of
1.5 nH, Ld2 of 2.8 nH and Lb1 of 0.45 nH. With them Sdd11 and Sdd22 were
-13.5 and -12.3 dB in high gain and -10.1 and -7.9 dB in low gain at tt, and
the gain lost to the switches is bought back by Rf2.

Idle Q1 loads the input in low gain
-----------------------------------

With lna's 60-unit Q1, low-gain Sdd11 was -6.7 to -6.8 dB at ss_hot and
ss_cold, and removing stage one lifted it to -17 dB.

Cause: at zero bias Q1's base-emitter junctions still load b1, and through Cin
they load inp, which no input switch may isolate.

Fix: Q1 is 40 units at a higher current density, with Le1 of 0.14 nH for the
high-gain match at code 0. Low-gain Sdd11 was then -8.9 dB at ss_hot. It is
-8.1 dB since the bypass's wire loads were added, as a later section tells.

Stage two falls off at ss and 85 C
----------------------------------

With a 30-unit Q2 at 3.6 mA, Sdd21 at ss_hot fell 2.3 dB from 4.6 to 10.6 GHz,
and the trim, which raises stage one's low-frequency gain, took the ripple to
1.50 dB at code 14.

Cause: at half of lna's current density Q2's fT falls too far at the slow hot
corner.

Fix: Q2 is 20 units. The ripple is now 0.74 dB at ss_hot.

Mode conversion from the kit's device mismatch
----------------------------------------------

With Q1 as four Nx=10 devices and Q2 as two, Scd21 reached -21.4 dB below
Sdd21 in one of ten mismatch samples at tt, and Q1's current differed by 19 %
between the halves.

Cause: the kit's npn13G2 mismatch draws each instance's area with a 10 %
sigma, whatever its Nx, so a half built from few large devices matches
poorly.

Fix: Q1 is ten Nx=4 devices and Q2 ten Nx=2 devices, each Q2 device with a
100 ohm base stopper. The worst of the ten samples is now -31.1 dB.

Bypass wire loads take the low-gain match to its limit
------------------------------------------------------

Estimated wire loads of 10 fF on the bypass's three channel nodes and on the
output switch's inner node took low-gain Sdd22 from -7.43 to -7.02 dB at
ss_hot, 0.02 dB inside its row.

Cause: outp has no coil to tune out its capacitance, and at ss_hot the series
switches' resistance adds its own mismatch. Wider switches lower the
resistance but add more capacitance, and made it worse.

Fix: the output switch and the bypass's output-side series switch are 32 um
and the shunt switch 10 um. Low-gain Sdd22 is now -7.27 dB at ss_hot, and
high-gain Sdd21 fell by 0.3 dB. The bypass and output switches cost 1.9 dB of
Sdd21 at tt against the same circuit without them, against 0.3 dB in the
plan.

No nodeset command in ngspice
-----------------------------

The dlna bench's first low-gain step set its nodesets with a ``nodeset``
control command, which ngspice does not have. It printed "no such command
available" and ran on, and the runner did not count that line as an error.

Cause: nodesets exist only as ``.nodeset`` lines in ngspice.

Fix: the nodesets of 0 V stand in the netlist and serve every operating
point. In high gain they moved the figures by parts in 1e9. The runner
now fails on "no such command available".

Low-gain input match at ss_hot after the output coils
-----------------------------------------------------

The failures from here on were met while the differential core was prepared
for drawing. With the output coils of 0.4 nH, the output switch at 64 um, the
bypass's output plate removed and its line entered as 0.21 nH, low-gain Sdd11
was -8.85 dB at ss_hot, worst at 10.6 GHz, against the -9 dB that the core
had to hold on its schematic before it was drawn.

Cause: at ss_hot the series switches' resistance is highest, and the idle
stage one's capacitance at inp is not tuned out at the top of the band.

Fix: the bypass's output-side series switch is 64 um and Lb1 is 0.5 nH. Runs
of the dlna bench at the four corners with other sizes gave:

==========================================  ========================
Change                                      Low-gain Sdd11 at ss_hot
==========================================  ========================
none                                        -8.85 dB
output-side switch 48 um                    -9.24 dB
output-side switch 64 um                    -9.38 dB
input-side switch 30 um                     -8.87 dB
both series switches 48 um                  -9.18 dB
output-side switch 48 um, line 0.15 nH      -9.01 dB
output-side switch 48 um, Lb1 0.40 nH       -8.87 dB
output-side switch 64 um, Lb1 0.50 nH       -9.62 dB
output-side switch 64 um, Lb1 0.55 nH       -9.74 dB
==========================================  ========================

Lb1 of 0.55 nH raised the noise figure at ss_hot from 3.55 to 3.60 dB for
0.12 dB of match, so 0.5 nH was kept.

Mode conversion in the mismatch tail
------------------------------------

A run of the dlna bench with 40 mismatch samples at tt gave a worst mode
conversion of -25.48 dB, although its ten samples showed -31.06 dB.

Cause: each npn13G2 instance draws its area with a 10 % sigma whatever its
Nx, and each Q was ten instances, so one half's Q1 ran 10 % above the
other's in the worst samples.

Fix: Q1 is forty Nx=1 devices and Q2 twenty, each Q2 unit with a 200 ohm base
stopper. Over 40 samples at tt on the schematic the worst mode conversion is
now -29.72 dB, and the mode conversion row runs 40 samples.

Bypass probe lost with the renamed node
---------------------------------------

Once the bypass's middle node was split into its two ends, ma and mb, the
p1db and p1db_low decks stopped with "no such vector xdlna.xcore.xbypassp.m".

Cause: the decks save the bypass's middle node by its schematic name, and
ma, now a port of the bypass, takes the name of the core's terminal.

Fix: the decks and their post script read the bypass's node a, between Ca and
the input-side series switch. It sits behind 4 pF and 18 kohm, so it is the
slowest node of the bypass.

Open feedback nodes and top-metal rules in the first drawn half
---------------------------------------------------------------

The failures from here on were met while ``dlna_core`` was drawn. LVS of an
early whole core found x1 and x2, the nodes between each feedback resistor
and its blocking capacitor, open, and DRC flagged the TopMetal1 and TopMetal2
slit rules and the TopMetal1 space.

Cause: the cmim PCell insets its top plate by an amount that depends on its
side (0.03 um at 51.6 um, 0.48 um at 24.9 um, 0.5 um at 57.7 um), so a strap
drawn to the nominal edge missed it. The kit's deck asks for a slit in any top
metal wider than 30 um outside a capacitor (Slt.c), which Q1's emitter sheet
was.

Fix: every top plate is reached inside its drawn edge, and Q1's emitter sheet
is split between its fourth and fifth columns.

A false NBL.a error at the mode block's well tie
------------------------------------------------

DRC flagged an NBL.a width error at the ntap1 in the mode block's NWell.

Cause: the kit's deck builds its own nBuLay from the NWell shrunk by 1 um,
merged with the ntap1's, and an ntap1 at the corner of the shrunk region
leaves a sliver.

Fix: the ntap1 sits at least 1.24 um inside the drawn NWell.

A Q2 row out of reach of a drawn tie
------------------------------------

With ties only below and above Q2's rows, one row of Q2 lay about 23 um from
the nearest ptap1, while the rule script reported the core within 20 um.

Cause: the rule script, as the kit's LU.b rule does, counts the npn13G2 cell's
own substrate ring as a tie, and that ring has no contact of its own.

Fix: a ptap1 strip lies between Q2's second and third rows. The largest
distance from N+ to a ptap1 alone is now 19.52 um. Whether the ring may count
is listed as open.

The mode fault no longer reached the rows
-----------------------------------------

Once ``dlna_core`` had its layout key, the planted fault that swaps half p's
bypass gates in ``spice/dlna_core.spice`` could no longer move a row of
``signoff/dlna.toml``.

Cause: every row now runs on the netlist extracted from the GDS, which a
slip in the core's schematic does not touch.

Fix: the slip is judged where it now shows, by LVS of ``signoff/dlna_core.toml``,
and ``signoff/dlna.toml`` plants a slip in the top netlist instead, half p's
output coil typed ten times too large.

Compression transients on the extracted core
--------------------------------------------

The p1db and p1db_low decks took 830 to 900 s of analysis each on the
extracted core, against about 200 s on the first cut's schematic, and the
whole ``signoff run signoff/dlna.toml`` took 17 min 35 s, which would have
taken CI past 30 minutes with the other configurations after it.

Cause: each Q is now forty or twenty devices rather than ten, and the
extracted core adds about 900 capacitors. A run at 16 points a period in
place of 32 was not faster under the same load and gave too few samples for
the tone reader.

Fix: the two configurations of kind models run side by side in ``make
signoff``, so the single-ended sign-off fills the cores that the long
transients leave idle.

Clamped mode weights broke the model's input match
--------------------------------------------------

With the mode weights of ``model/dlna_half.va`` clamped by ``min`` and ``max``
of a node voltage, the model's small-signal S11 in low gain read about 1e10
whenever its input port had a series capacitor.

Cause: OpenVAF's derivative of the clamp misled ngspice's small-signal
linearisation of the blended port.

Fix: the lags that carry the weights are left unclamped. They stay within 0
and 1 by themselves, since they follow a smoothstep that reaches exactly 0
and 1.

The differential cubic ran out of steps at an early corner
-----------------------------------------------------------

The model bench's stepped tone has three or four steps around the
compression point. With the single-ended fit's depth of 1.5 dB, a corner that
compressed 2 dB earlier than tt left fewer than three steps in the fit, and
the fit stopped. At ff_cold the transistors did not reach 1 dB of compression
within the steps at all.

Cause: one step schedule serves four corners whose compression points lie
about 6 dB apart (-14.4 dBm at ss_cold, beyond -10 dBm at ff_cold).

Fix: the differential fit reads the cubic 2.5 dB deep, and the bench prints
the transistors' P1dB only where its steps bracket it. The model's P1dB comes
from 1 dB steps on the model itself at every corner.

The low-gain gain fit put a pole in the right half plane
--------------------------------------------------------

At ff_cold the low-gain path's fit of Sdd21 over 0.1 to 40 GHz gave an
unstable pole, which the fit reflected. The reflected fit missed Sdd21 by
14.6 dB in the band and still wrote its parameters, so the model's low-gain
band average lay 5.35 dB from the extracted transistors'.

Cause: the low-gain path has a resonance above 30 GHz that two pole pairs
cannot hold together with the band.

Fix: ``model/dlna_fit.py`` tries the span up to 40 GHz, then up to 30 and
20 GHz, keeps the first fit that holds the band within 1 dB, and fails when
none does. At ff_cold the 30 GHz span holds the band within 0.20 dB, and the
model's low-gain band average lies 0.07 dB from the transistors'.

A coarse time step tilted the low-gain compression
--------------------------------------------------

The low-gain stepped tone was first run at 16 points a period, the wave put
on an even grid by linear interpolation. P1dB at tt moved by +0.14 dB.

Cause: linear interpolation reads a tone about 0.11 dB low at 16 points a
period but only about 0.02 dB low where ngspice's error control takes shorter
steps, which it does in the upper steps. The gain seemed to tilt across the
steps.

Fix: the stepped tone's output is interpolated at degree 3, which moved P1dB
at tt by -0.017 dB against the deck at 32 points a period. The two tones keep
the linear reading, since degree 3 pushed their two products 0.2 dB apart.

The coarse time step saved little in low gain
---------------------------------------------

At 16 points a period the low-gain stepped tone still took 972 to 1002 s of
CPU a corner on the extracted core, against 952 to 1042 s before.

Cause: from +10 dBm the idle Q1 conducts on each peak, and ngspice's error
control then takes 38 to 46 points a period whatever the largest step. Those
steps held most of the run.

Fix: the 1 dB steps begin at +10 dBm and end at +14 dBm, 1.7 dB past the
highest 1 dB point, in place of +8 to +15 dBm. The run at ff_cold took 701 s
of CPU against 985 s, with P1dB 12.294 dBm both times, and at tt 910 s
against 1157 s, with P1dB 11.459 against 11.457 dBm.

The switches' cubic could not be read from the steps
----------------------------------------------------

Fitted freely to the low-gain stepped tone at tt, the switches' cubic came
back at about half the value that the transistors' two-tone asks for.

Cause: below +8 dBm the cubic takes under 0.1 dB from the gain, near the
transient's numerical noise, and above it the threshold limiter dominates.

Fix: at tt ``model/low_fit.py`` solves for the cubic that gives the
transistors' IIP3 from the same session's two tones, with the fitted limiter
in place. The other corners run no two-tone, so they take the typical IIP3
as a constant and solve for their own cubic with their own limiter. Their
model IIP3 is therefore not an independent figure.

The Touchstone session found no kit models
------------------------------------------

The dlna bench's second session, which writes the four-ports of both modes,
first failed on the stand-in core of ``tests/dlna_bench.test``.

Cause: ngspice reads ``.spiceinit`` from the folder it runs in, and the
session ran in a folder of its own, where there was none.

Fix: the bench copies the run folder's ``.spiceinit`` into the session's
folder.

Circuit slips that the model's rows let pass
--------------------------------------------

The first slips planted for the model bench moved no row of it. With both
Ld1 typed as 26.5 nH the model's P1dB at tt was -12.53 dBm, and with half p's
Ld1 so typed -12.37 dBm, both far above the -22 dBm row.

Cause: the trim and the fit follow such a slip, and the amplifier's
compression is set by stage two's swing, which Ld1 hardly moves.

Tried: both stage-two loads, 2.8 nH, typed as 28 nH. The transistors then
clip near +0.9 dBm at the output and compress so early that only two steps
lie within the fit's depth, so the fit stops and the bench prints no figure.
The sign-off takes a row left without a figure as an error, not as a fail.
That slip stays planted, aimed at the headroom row of Q2, whose collector it
puts 30 mV below its base at tt.

Cause, found by analysis: the model bench steps the transistors at -24, -14,
-12 and -10 dBm, and the fit needs three steps within 2.5 dB of the first
gain, so no fitted P1dB lies much below -16 dBm, and the model's IIP3 follows
its P1dB. A slip can only show in a model row where the fitted cubic and the
transistors part, which is the agreement of the two P1dB at tt.

Tried next, each in one run of the model bench at tt on a patched copy:

==========================================  ==========================================
Slip                                        Result
==========================================  ==========================================
both Ld2 typed as 8.2 nH                    low-gain fit misses the band by 4.8 dB
both Re2 leads typed as 2.9 ohm             P1dB agreement -0.02 dB
both Lf2 typed as 15 nH                     fit stops, 1 of 4 steps within depth
half p's Lf2 typed as 15 nH                 fit stops, 1 of 4 steps within depth
both Lf2 typed as 5.1 nH                    P1dB agreement -0.98 dB
half p's Lf2 typed as 5.1 nH                P1dB agreement -0.24 dB
both Lf1 typed as 15 nH                     P1dB agreement -0.53 dB
both Le1 typed as 1.4 nH                    gain 7 dB, the low-gain fit stops
both Lc2 leads typed as 15.8 nH             fit stops, 2 of 4 steps within depth
both Lc2 leads typed as 1.58 nH             P1dB agreement -1.14 dB
both Lf2 leads typed as 2.2 nH              P1dB agreement -1.07 dB
half p's Lf1 typed as 15 nH                 P1dB agreement -0.37 dB
both Lc1 leads typed as 18 nH               gain rises with level, no cubic
half p's Lf2 lead typed as 2.2 nH           P1dB agreement -0.61 dB
both Lf1 leads typed as 3.3 nH              low-gain fit misses the band by 2.1 dB
both output leads typed as 1.6 nH           P1dB agreement +0.27 dB
==========================================  ==========================================

Fix: the model fault types both stage-two feedback leads, 2.2 pH, as 2.2 nH,
a unit slip. Stage two's gain at 7 GHz rises past the trim's reach and the
outputs clip near +6 dBm with a sharper knee than a cubic has, so the fitted
cubic puts P1dB 1.07 dB below the transistors' and row p1db_agreement fails
at tt. Its margin is 0.07 dB.

CI overran its wall time
------------------------

The whole ``.ci/run`` took 35 min 42 s against its budget of 30 minutes,
while its CPU time, 145 CPU-minutes, was within 150.

Cause: ``make check`` ran the tests, about 2.5 minutes, before the sign-off,
and the two drawn cores' configurations after the two of kind models, so
their time added to that of ``signoff/dlna.toml``, which its p1db and
model_low transients at tt hold up.

Fix: ``make check`` runs the tests beside the sign-off, and the sign-off runs
``signoff/dlna.toml`` beside the other three configurations, one after
another. The next whole run took 23 min 48 s and 120 CPU-minutes. Its
benches also took less CPU a corner than before (the model bench 270 to
358 s against 304 to 419 s, with the same figures), so not all of the 12
minutes saved comes from the new order. In that run each drawn core took
about a minute.

A trim code set at 27 C drifted out of its window
-------------------------------------------------

With the code picked at 27 C and 1.2 V on each corner's process and then held
at the corner, as a production trim is, the band-average Sdd21 of ``dlna``
lay 1.10 dB from its constant at ss_cold, against the 1 dB of the trim row,
and 0.97 and 0.93 dB away at ff_cold and ss_hot. At tt it lay 1.09 dB away at
-40 C and 1.26 V and 1.02 dB away at 85 C and 1.14 V, and over 30 mismatch
samples at -40 C and 1.26 V up to 1.28 dB. Every bench had picked the code
again at each corner, so none showed it. These figures come from the hold
bench on the extracted core, the corners in the sign-off's list and the
others in a scratch copy whose corner list held them.

Cause: each Q2 is unballasted and took a flat iref2, so its gm, and with it
the gain at a held code, fell as 1/T. Code 8 moved 2.1 dB from -40 to 85 C at
tt. The PTAT iref1 holds stage one alone. The ballasted Q2 of ``lna`` keeps
its held code within 0.60 dB.

Fix: iref2 of ``dlna`` is PTAT, 0.36 mA at 27 C, as iref1 is, and the row
trim_held of the hold bench guards the held code at every corner. This first
attempt held. The held band average now lies within 0.46 dB of the constant
at the corners, at six crossings of the ranges and over 30 mismatch samples
at each crossing. Every figure at tt is unchanged, since iref2 is 0.36 mA
there. An emitter ballast was not tried: halving the drift needs gm2 times
the ballast near 1, which doubles Q2's current for the same gain and costs
about 8.6 mW at code 15, where 2.9 mW is left.

An operating point of the hold bench failed
-------------------------------------------

One mismatch sample of ``lna`` at tt, 85 C and 1.14 V stopped the hold bench
at one code. Its operating point failed through gmin and source stepping and
then as a transient one (timestep too small).

Cause: ngspice solves each analysis's operating point afresh, and that
sample's point at that code lay just beyond the steppings' reach.

Fix: the bench gives every node 1 Tohm to ground (``option rshunt=1e12``),
which let that sample converge at every code and moved the band averages by
under 1e-4 dB.
