Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. They worked cases through it by
hand, with no circuit simulation. A second review of the plan added three
cases. The table keeps each finding, the fix, and the test or run that covers
it. "Ran" means the run is part of ``make check`` and passed in the last whole
sign-off run, on the schematic. The drawn core and the model are not built
yet, so no row is covered on an extracted layout or on the model.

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
     - p1db_model at ss_cold and ff_cold. Not run, the model is not built.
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
     - The lna bench prints ``cpu_s``. The model bench is not built.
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
     - Not built. The rule stands in the pending list under
       ``extracted_rows``.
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
