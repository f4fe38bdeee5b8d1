Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. They worked cases through it by
hand, with no circuit simulation. A second review of the plan added three
cases, and a review of the plan's layout and model sections added five more
(14 to 18). Rows 19 to 22 are repairs found by reading the first circuit. The
table keeps each finding, the fix, and the test or run that covers it. "Ran"
means the run is part of ``make check`` and passed in the last whole sign-off
run, on the extracted core with its coils and lead inductances. The model's
rows were run on the model, which the model bench fits at each corner from
that extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Feedback resistors in rsil (3100 ppm/K) move band-average S21 by
       -5 to +3.5 dB between ff_cold and ss_hot, so the trim runs out and
       S11 reaches -6 dB at ff_cold.
     - high
     - Rf1 and Rf2 are rppd. Every resistor of the core is rppd.
     - lna bench at every corner, rows trim, s11 and spread_before_trim.
       Ran.
   * - 2
     - With 16 fixed replica units the trim reaches about 1.2 dB each way,
       and an up-trim costs S11.
     - medium
     - 8 fixed units, Iref1 1.1 mA, I1 from 2.9 to 8.25 mA. Reach of at
       least 1.5 dB each way at tt with S11 at most -9 dB at codes 0 and 15.
     - lna bench at tt, rows trim_reach_down, trim_reach_up,
       trim_s11_code0 and trim_s11_code15. Ran.
   * - 3
     - Ld2 of 0.8 nH shunts the output at 3.1 GHz, so S22 is at best
       -2.9 dB.
     - high
     - Ld2 is 3.25 nH, sized with S22 at 3.1 GHz and with Q2's headroom at
       ss_cold.
     - gain bench (S22 at 3.1 GHz) and row s22 at every corner. Ran.
   * - 4
     - A PTAT Iref2 lets I2 fall to 5.4 mA at -40 C and costs about 2 dB
       of compression.
     - medium
     - Iref2 is flat over temperature.
     - p1db_model at every corner. Ran: -16.83 dBm at ss_cold and
       -15.18 dBm at ff_cold on the model, against -16.82 and -15.39 dBm
       from the model bench's stepped tone on the transistors.
   * - 5
     - The bench's reference mirror, if counted, lifts power to 24.5 mW.
     - high
     - Power is 1.2 V times the vcc, iref1 and iref2 pin currents. The
       reference mirrors run from a rail of their own.
     - power bench at tt, which prints the three pin currents. Ran.
   * - 6
     - The trim target was a budget figure, not the measured typical value,
       so a corner could pass CI and miss the specification.
     - medium
     - The trim constant is the mid-code band average at tt, and a row holds
       the difference within 0.15 dB.
     - lna bench at tt, row trim_target_tt. Ran.
   * - 7
     - A trim failure voids every figure of its corner, and a NaN band
       average could be skipped.
     - medium
     - The trim procedure raises an error naming the nearest code. The
       bench logs it, prints the figures at that code and exits 0. A missing
       or non-finite band average fails the bench and names the code.
     - tcltest cases in ``tests/trim.test``. Ran.
   * - 8
     - A compression step of 1.9 ns reads the bias 9 to 25 % settled, so
       P1dB is read 0.5 to 1 dB off.
     - medium
     - Each step lasts at least three times the largest time constant of
       b1, b2 and the replica nodes.
     - p1db bench, which prints the drift of v(b1) and v(b2) in each step.
       Ran at tt.
   * - 9
     - The model bench, the longest run, had no CPU margin.
     - medium
     - Each command bench prints its CPU time, and faults aim at short
       benches.
     - The lna and model benches print ``cpu_s``. Ran: the model bench
       took 99 to 108 s of CPU a corner, against its budget of 8 minutes.
       The planted fault that moves a model figure reruns it at every
       corner.
   * - 10
     - Le1's series resistance is not mirrored, so Q1 runs below the
       nominal trim law.
     - low
     - The datasheet states the law measured at tt.
     - bias bench at every corner, rows bias_law_i1 and bias_law_i2. Ran.
   * - 11
     - Only K is judged on the extracted core. If the drawn wiring loads
       c1 and c2 more than estimated, S21 can fall below 13 dB while every
       schematic row passes.
     - high
     - Run the gain, lna, stability, power, p1db and model benches on the
       extracted core with its coils, as rows of lna_core with the same
       limits, and take the trim constant from extracted tt.
     - Every row of ``signoff/lna.toml`` (gain, lna, stability, power,
       p1db and bias) runs on the extracted core with its coils, and the
       trim constant comes from the extracted run at tt, and the model bench
       fits the model from the extracted core at each corner. Ran.
   * - 12
     - A reset between trim codes could draw new mismatch, so the search
       would pick among 16 different chips.
     - high
     - The lna bench sets codes with alter on the trim drivers and never
       resets. Code 8 runs first and last, and the bench fails if the two
       differ.
     - lna bench, every mismatch sample. Ran. With a fixed ``seed`` option,
       ngspice 45 kept the same draw across reset and alterparam in a
       one-transistor test, so the case did not occur here.
   * - 13
     - Noise figure computed against the source resistor at the corner's
       temperature reads 4.4 dB for a true 5.0 dB at 85 C.
     - high
     - F is 1 plus the added noise, referred to the source, over
       4 k 290 K 50 ohm at every corner. The port sources are noiseless,
       so neither the source's nor the load's own noise enters.
     - ``noise_figure_db`` tests in ``tests/measure.test``, including a
       3 dB pad at 27 C that reads 1 + (L - 1) 300.15/290. Ran.
   * - 14
     - The lead from Q1's emitters to the e1 terminal adds to Le1 (115 pH)
       unseen, since the extraction holds capacitance only. 65 pH more
       lowers the code-8 band average by 0.87 dB and leaves the trim 0.3 dB
       short at ss_hot.
     - high
     - Q1's six devices are turned so that their emitters face the core's
       bottom edge, and the emitter bus lies on that edge with the e1 pin
       along it, about 10 um from every emitter. Every drawn lead to a coil
       terminal or RF pin is entered in ``spice/lna.spice`` as a series
       inductance from its drawn length by Grover's formula (e1 2.8 pH,
       c1 40.6 pH, c2 32.1 pH, the others 1.9 to 2.4 pH).
     - lna bench at every corner on the extracted core with the lead
       inductances, and the trim constant renewed from it at tt. Ran. Once
       outside CI, the same bench with every lead set to 1 fH gave a code-8
       band average of 16.09 dB at tt and 15.19 dB at ss_hot, against
       16.26 and 15.35 dB with the leads, so the drawn leads raise the gain
       by 0.17 dB.
   * - 15
     - Deleting the wire loads without the layout key would judge every
       locked row on a bare schematic, with c2 resonating near 9.2 GHz.
     - medium
     - The ``cparasitic`` lines left ``spice/lna_core.spice`` in the same
       change that gave ``lna_core`` its layout key in
       ``signoff/lna.toml``.
     - Every bench of ``signoff/lna.toml`` simulates the extracted netlist
       (the run folders' ``cells.spice`` reads "extracted by Magic"). Ran.
   * - 16
     - Stability of the core without its coils is vacuous, since the core
       then carries no current.
     - medium
     - The stability deck of ``signoff/lna_core.toml`` instantiates
       ``lna`` with its six coils and leads in the bench fixture.
     - The stability deck prints I1 and I2 at code 8 (4.21 and 7.36 mA at
       tt on the extracted core) beside K. Ran.
   * - 17
     - A memoryless cubic gives IIP3 = P1dB + 9.64 dB at any spacing, so
       the 10 MHz spacing is never tested while b1 and b2 follow the beat.
     - medium
     - The model bench prints IIP3 minus P1dB, and one transistor two-tone
       at tt checks it.
     - Model bench at every corner, which prints IIP3 minus P1dB (9.48 to
       9.55 dB), and ``make twotone`` at tt, run once outside CI: the
       extracted transistors gave an IIP3 of -6.97 dBm and the model
       -6.90 dBm, 0.07 dB apart at tt. The model's IIP3 was held to the
       transistors' at tt only.
   * - 18
     - The wide-line rule table left out Metal1's 0.6 um tier, so a 12 um
       ground strap 0.3 um from a long line would pass.
     - low
     - The rule script ``layout/rules.py`` holds 0.6 um for Metal1 too.
     - The test of a 12 um Metal1 strap 0.3 um from a line over 20 um in
       ``tests/test_rules.py``, and the rule bench on the drawn core (no
       violation). Ran.
   * - 19
     - The stability bench printed only the worst K and delta, not where
       they sit.
     - low
     - The bench prints the frequency and the code of the lowest K and the
       highest delta over all codes.
     - Stability bench at every corner, and the stand-in two-port cases in
       ``tests/test_sparams.py``. Ran. In the last whole sign-off run, on
       the extracted core at ff_cold, the
       lowest K (1.15) is at code 10 near 1.5 GHz, and the highest delta
       (0.985) at code 15 and 0.1 GHz.
   * - 20
     - S21 rises above the band, to 18.0 dB near 16 GHz at ff_cold on the
       schematic, which gates nothing but must be shown.
     - low
     - The datasheet shows S21, S11, S22, K and delta from 0.1 to 40 GHz,
       and the extracted core keeps K above 1 over that range.
     - Stability rows of both configurations, on the extracted core.
       Ran. The plot is from the stability bench at tt.
   * - 21
     - Q2's collector sits only 0.09 V above its base at ss_cold, so its
       base-collector junction can conduct at the compression point's
       peaks.
     - medium
     - None in the circuit. P1dB was measured on the extracted core at
       ss_cold and ff_cold.
     - p1db bench on the extracted core, run once outside CI: -16.85 dBm
       at ss_cold and -16.61 dBm at ff_cold, against -17.07 and
       -16.91 dBm on the schematic with estimated wire loads.
   * - 22
     - The bias law's factors and the trim constant were typed from a
       schematic run.
     - low
     - Both were renewed from the extracted run at tt. The trim constant is
       16.26 dB, and k1 is 0.981, 0.963 and 0.932 at codes 0, 8 and 15 with
       k2 0.993.
     - lna bench row trim_target_tt and the bias rows at every corner.
       Ran.

Differential version
--------------------

The plan of the differential version was reviewed before any work on it by
one reviewer who had no part in it and read the specification, both plans,
the locked limits of ``dlna``, the single-ended circuit with its measured
results, and the tool notes, with no simulation. Its findings 16 to 20 stand
here as rows 23 to 27. Once the first cut was signed on its schematic, the
floor plan of its drawn core was reviewed by one reviewer in the same way,
who read the netlists, the measured results and the single-ended layout, and
checked two findings by scratch runs. Its findings 21 to 24 stand here as
rows 28 to 31. "Ran" means the run is part of ``make check`` and passed in
the last whole ``signoff run signoff/dlna.toml``, now on the extracted
``dlna_core`` with its fourteen coils, drawn leads and emitter returns. The
figures quoted in rows 23 to 27 come from the earlier run on the schematic
with estimated wire loads. The README gives the extracted ones.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Half of lna's gm in each half leaves Sdd21 near 13 dB, and the power
       row leaves no room to buy it back, since each mA more in each Q1 at
       code 8 costs about 4.5 mW at code 15.
     - high
     - The trim constant is the measured tt value, now 16.53 dB on the
       extracted core (16.40 dB on the schematic). Q1 is 40
       units at 2.6 mA at code 8 from 1.0 mA of iref1, Q2 20 units at
       3.6 mA with no ballast. Budgets: band average at least 15.5 dB with
       droop at most 0.8 dB, power at most 22.5 mW.
     - function_tt at tt (16.23 dB, band average 16.40 dB, droop 0.17 dB),
       the dlna bench with ten samples at tt (16.10 dB at worst), the power
       bench at code 15 (21.39 mW) and the stability bench at every code.
       Ran. The dlna bench at ss_hot ran without mismatch only, since the
       sign-off draws samples at tt.
   * - 24
     - The idle amplifier loads the bypass's output by about 4 dB at
       3.1 GHz and sets low-gain Sdd22 near -8 dB.
     - high
     - An sg13_lv output switch between Cout and each output pin, on in
       high gain and off in low gain. No damping PMOS and no input switch.
     - The dlna bench's low-gain rows at every corner (Sdd21 at least
       -5.03 dB, Sdd22 at most -7.27 dB at ss_hot) and high-gain Sdd22 at
       ff_cold (-9.36 dB). Ran. Scratch decks at tt with the output switches
       or stage one left out showed that the idle stage one, not stage two,
       now limits the low-gain match. The one-port .sp of an off half was
       not written.
   * - 25
     - A reverse isolation budget of -30 dB is out of reach of two
       shunt-feedback stages.
     - medium
     - Budget -27 dB, row at most -25 dB.
     - The dlna bench, Sdd12 at the trimmed code at every corner
       (-31.79 dB at worst, ss_hot). Ran.
   * - 26
     - Long transients on twice the devices, at every corner with a tone,
       could take CI past 30 minutes.
     - medium
     - The mode row comes from a tone-free transient. ``make modetone``
       repeats it with a 7 GHz tone outside CI. The planted circuit fault
       aims at the gain bench's .sp. Every command bench prints its CPU
       time.
     - The whole ``signoff run signoff/dlna.toml`` took 4 min 42 s of wall
       time on 8 cores, with p1db_low the longest bench at 218 to 247 s of
       CPU a corner. ``make modetone`` took 4 min 19 s of CPU in its first
       run. Ran.
   * - 27
     - In low gain every HBT sits at zero current, where self-heating can
       stall, and a failed low-gain .sp after the high-gain one could print
       high-gain figures as low-gain ones.
     - medium
     - Nodesets of 0 V on b1, b2 and the replica nodes, the high-gain
       vectors destroyed before the low-gain analyses, idle currents from a
       short transient that fail the bench above 1 uA, and a failure on an
       operating point that fell back to a transient one. The mode bench
       ramps the supply.
     - The dlna bench in low gain at every corner, including ss_cold and
       ff_cold (no fallback, idle currents under 0.1 nA), and
       ``tests/dlna_bench.test``, whose stand-in core cannot find its
       low-gain operating point and must make the bench exit non-zero with
       no figure printed. Ran.
   * - 28
     - Drawing adds 45 to 60 fF on the low-gain output side, where low-gain
       Sdd22 had 0.27 dB left at ss_hot (-7.27 dB), and the bypass and
       output switches cost 1.92 dB of high-gain Sdd21.
     - high
     - A 0.4 nH output coil in series with each output, the output switch
       and the bypass's output-side series switch at 64 um, the bypass's
       output plate removed with Rb holding outp at 0 V, and Lb1 raised to
       0.5 nH for the low-gain input match. The bypass is drawn in two parts
       and the line between m's ends runs outside the core, entered in
       ``spice/dlna.spice`` as a pi of L, R and C. Budget on the schematic
       before drawing: low-gain Sdd11 and Sdd22 at most -9 dB at every
       corner.
     - The dlna bench at the four corners on the schematic before drawing
       (low-gain Sdd11 -9.62 dB and Sdd22 -13.95 dB at worst, ss_hot), and
       on the extracted core in the whole sign-off (see the README). The
       wiring bench of ``signoff/dlna_core.toml`` prints a, ma, mb and co
       against their estimates. A scratch run at tt without the bypasses
       and with 1 mohm for the output switches put their high-gain cost at
       0.89 dB of Sdd21 and 0.04 dB of noise figure. Ran.
   * - 29
     - Each half's RF current may close through core wiring that nothing
       models, adding to Le1 and to unballasted Q2's emitter in one half
       more than the other, and mode conversion had 6 dB left.
     - high
     - Half p is one cell placed once as drawn and once mirrored. Each half
       has its own decoupling bank with its damper beside its coil
       terminals, and vcc and gnd enter on the centre line. Q2's emitters
       of each half leave the core on a TopMetal2 sheet to their own
       terminal (e2p, e2n), entered with its drawn lead.
     - The dlna bench with 40 mismatch samples at tt on the extracted core
       in the whole sign-off, and once outside CI at ss_hot, where the
       worst mode conversion was -31.78 dB. The wiring bench shows half n's
       nets equal to half p's. Ran, apart from the ss_hot samples, which ran
       once outside CI.
   * - 30
     - Q2's emitter wiring resistance moves its bias law unseen, since Q2 is
       unballasted and the extraction holds capacitance only.
     - medium
     - Q2's emitters and the stage-two replica's leave on terminals of their
       own (e2p, e2n, e2r), to meet at one ground point outside the core.
       Their drawn resistances, 0.29 ohm for each Q2 and 0.70 ohm for the
       replica, computed from the vias and sheets with the kit's typical
       values, are entered in ``spice/dlna.spice``, and the stated law is
       renewed from the extracted run at tt.
     - The bias bench at every corner on the extracted core (Q2's law
       within 5 %). Ran. The entered resistances are typical values only.
   * - 31
     - The supply damper, rppd 0.3 um long, cannot be drawn as netlisted,
       since the kit's least rppd length is 0.5 um.
     - medium
     - Two dampers of rppd w=20u l=0.5u, one in each bank in series with one
       of its two plates.
     - DRC and LVS of the drawn core in ``signoff/dlna_core.toml``, and its
       stability row at every code in both modes. Ran.
   * - 37
     - A code picked at 27 C and 1.2 V, then held, lay 1.10 dB from the
       trim constant at ss_cold, since unballasted Q2 took a flat iref2.
     - high
     - iref2 is PTAT.
     - Row trim_held at every corner. Ran.

Differential model
------------------

Before the model of ``dlna`` was begun, its plan was reviewed by one reviewer
who had no part in it and read the specification, the plan, the locked
limits, the single-ended model with its fit and bench, and the differential
benches with their figures, with no simulation. Its findings 25 to 29 stand
here as rows 32 to 36. "Ran" means the run is part of ``make check`` and
passed in the whole ``signoff run signoff/dlna.toml`` of the ``.ci/run``
that the README records under Use.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A model bench with both modes' stepped transients, and its fault
       rerun at four corners, would need about an hour of CI.
     - high
     - Two benches. ``model`` is high gain only, with its own trim, the
       four-port, .noise and a stepped tone of three steps around the
       compression point. ``model_low`` is the low-gain stepped transient
       that row low_p1db needs, which also fits the low-gain model, so
       p1db_low and twotone_low are gone. The model fault is held on a row
       of ``model`` judged at tt.
     - The CPU time that each command bench prints, and the whole
       ``.ci/run`` time in the README. Ran. The model bench took
       270 to 358 s a corner against its budget of about 250 s, and
       the whole run 120 CPU-minutes against 150, with 23 min 48 s of
       wall time against 30 minutes. The model fault, both stage-two
       feedback leads typed in nH, fails row p1db_agreement at tt.
   * - 33
     - The fit read another bench's results, over too narrow a span.
     - high
     - Each model bench runs its own sessions: trim, a four-port from 0.1
       to 40 GHz in each mode it fits, .noise, the transients and a
       tone-free mode transient.
     - ``tests/test_dlna_fit.py`` and ``tests/test_low_fit.py``, whose fits
       stop with a clear error on a missing or garbled input. The gain fit
       narrows its span when two pole pairs cannot hold the band up to
       40 GHz, and fails when no span holds it within 1 dB. Ran.
   * - 34
     - A single cubic cannot hold the low-gain path's compression and its
       intermodulation, 17 dB apart, and one set of port impedances shows
       the high-gain match in low gain.
     - high
     - The low-gain path has a weak cubic for IM3 and a smooth threshold
       limiter for compression, fitted from its steps and, at tt, the
       transistors' two tones, and its own port impedances, blended with
       high gain's by the mode weights.
     - ``model_low`` at every corner, and its rows at tt holding the model's
       low-gain P1dB and IIP3 within 1 dB of the transistors'. Ran. The
       corners other than tt take the typical IIP3 as a constant.
   * - 35
     - A first-order lag misstates the return to high gain, and an unlimited
       mode input leaks gain at the supply corners.
     - medium
     - The lowgain pin passes a smoothstep that is exactly 0 below 0.3 V and
       exactly 1 above 0.9 V. The bypass weight follows it with a fast lag,
       and the amplifier's gain follows a bias state with the bias nodes'
       time constant and rises steeply from it, fitted to the model bench's
       tone-free mode transient.
     - ``make modetone`` and ``make modelmodetone``, run once each outside
       CI and compared window by window in the datasheet. The model follows
       the wake from 20 ns, but not the transistors' -33 dB leak in the first
       20 ns, since its leak term is not fitted.
   * - 36
     - Differential figures taken as one half's would read P1dB and IIP3
       3 dB optimistic and the noise figure near 5 dB.
     - medium
     - ``model/dlna_fit.py`` refers every differential figure to a half in
       one place: EMF, noise density and impedances.
     - ``tests/test_dlna_fit.py``, with known differential answers that
       would show a factor of the square root of 2 or of 2, and unequal
       halves in both orders. Ran.
   * - 38
     - The differential datasheet gave the model's high-gain IIP3 as the
       amplifier's, though the fitted cubic lies several dB above the
       transistors'.
     - medium
     - Both datasheets keep the model to gain, match, noise and P1dB.
     - Not run. Documents only.
