# coil-span

coil-span is a 3.1 to 10.6 GHz low-noise amplifier hard macro in IHP SG13G2 for an impulse-radio UWB ranging receiver. Two common-emitter npn13G2 stages are staggered, stage one peaking near 3 GHz and stage two near 8 GHz, so that their sum is flat. Each stage has shunt resistor-inductor feedback from collector to base, AC-coupled through cap_cmim, and an inductive collector load. A replica mirror biases each base through rppd resistors. Stage one's replica is a 4-bit binary-weighted array, which sets the production gain trim that a Tcl procedure chooses. The six coils are lumped models outside the core.

```
                     +--Cf1--Rf1--f1--Lf1---+             +--Cf2--Rf2--f2--Lf2---+
                     |                      |             |                      |
 rfin--Lb1--in--Cin--b1---------Q1----------c1-----Cc-----b2---------Q2----------c2-----Cout--rfout
                     |           |          |             |           |          |
                    Rb1          e1        Ld1           Rb2         Re2        Ld2
                     |           |          |             |           |          |
                  replica       Le1        vcc         replica       gnd        vcc
                   iref1         |                      iref2
                                gnd
```

Stage one's replica is 8 fixed units plus 1, 2, 4 and 8 units switched by trim0 to trim3, and stage two's is 3 units. Everything but the six coils (Lb1, Le1, Ld1, Lf1, Ld2, Lf2) is in `lna_core`, the block that will be drawn. Stage two sheds the excess gain of its 7.5 mA in a 7.3 ohm emitter ballast, mirrored in its replica, and has a 20 ohm base stopper on each device for stability near 40 GHz.

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | 50 ohm | AC-coupled inside |
| rfout | output | 50 ohm | AC-coupled inside |
| vcc | supply | 1.14 to 1.26 V | 20 pF of decoupling in the core |
| gnd | ground | 0 V | substrate |
| iref1 | current sink | 1.1 mA at 27 C, PTAT | pin sits at most 1.0 V |
| iref2 | current sink | 0.75 mA, flat over temperature | pin sits at most 1.0 V |
| trim3..trim0 | static inputs | 0 or vcc | code 15 is the highest current and gain |

The core adds the coil terminals in, e1, c1, f1, c2, f2 and out.

## Results

The table holds the figures of the last whole run of `make check` (`signoff run signoff/lna.toml`), all from the schematic with estimated wire loads. No layout is drawn and no model is built yet, so no figure comes from an extracted layout or from the model. The worst figure over the four corners is given, and over ten fixed-seed mismatch samples at tt where the row says so.

| Row | Limit | Figure | Where |
|---|---|---|---|
| S21 at code 8, typical (function_tt) | at least 13 dB | 16.02 dB | tt |
| S21, trimmed | at least 13 dB | 15.40 dB | ss_hot |
| S21 ripple, trimmed | at most 1.5 dB | 0.71 dB | ss_hot |
| trim error | at most 1 dB | 0.10 dB | ff_cold |
| trim error, mismatch | at most 1 dB | 0.08 dB | tt sample 2 |
| S21, trimmed, mismatch | at least 13 dB | 15.92 dB | tt sample 6 |
| spread before trim (reported) | none | -0.86 to +0.77 dB | ss_hot, ff_cold |
| spread before trim, mismatch (reported) | none | -0.08 to +0.14 dB | tt samples |
| S11, trimmed | at most -7 dB | -10.68 dB | ss_cold |
| S22, trimmed | at most -7 dB | -9.25 dB | ff_cold |
| noise figure, trimmed | at most 4.5 dB | 2.83 dB | ss_hot |
| noise figure, stretch | at most 3.5 dB | 2.67 dB | tt |
| K, 0.1 to 40 GHz, every code | above 1 | 1.19 | ff_cold |
| delta, 0.1 to 40 GHz, every code | below 1 | 0.985 | ff_cold |
| power at code 15 | at most 24 mW | 20.18 mW | tt |
| input P1dB at 7 GHz, transistors | at least -22 dBm | -16.70 dBm | tt |
| input P1dB, model | at least -22 dBm | pending | model not built |
| IIP3, model | at least -13 dBm | pending | model not built |
| IIP3, model, stretch | at least -9 dBm | pending | model not built |
| model agreement | within 1 dB | pending | model not built |

The project's own rows, from the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| code-8 band average minus the trim constant | within 0.15 dB | 0.002 dB | tt |
| trim reach down, code 8 to code 0 | at least 1.5 dB | 1.59 dB | tt |
| trim reach up, code 8 to code 15 | at least 1.5 dB | 1.64 dB | tt |
| S11 at code 0 | at most -9 dB | -10.23 dB | tt |
| S11 at code 15 | at most -9 dB | -10.38 dB | tt |
| Q1 current against the stated law | within 5 % | +1.5 % | ss_hot |
| Q2 current against the stated law | within 5 % | -2.1 % | ss_hot |
| Vcb of Q1 (Vbc below 0 V) | at least 0 V | 0.21 V | ss_cold |
| Vcb of Q2 (Vbc below 0 V) | at least 0 V | 0.09 V | ss_cold |
| iref1 pin | at most 1.0 V | 0.88 V | ss_cold |
| iref2 pin | at most 1.0 V | 0.95 V | ss_cold |

The stated trim law and the typical curves are in the datasheet, `doc/datasheet.rst`.

What is not built yet, and every row not yet met, stands in `signoff/pending`, which CI prints.

The lna, bias and stability benches were also run once outside CI, in a scratch copy of the project whose corner list held four crossings of the specification's ranges: ff at 85 C and 1.14 V with bcs passives and HBT, ff transistors with wcs passives at 27 C, ss transistors with bcs passives at 27 C, and ss at -40 C and 1.26 V. Every row of those benches held there on the schematic, without mismatch. The widest spread before trim was -1.00 dB (ss transistors, bcs passives), which the trim brought to 0.10 dB at code 12. The lowest K was 1.34. The p1db and power benches were not run at the crossings.

## Use

You need the sign-off tool `signoff`, which the project does not provide, with ngspice, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, `make` runs every bench at the typical corner and prints its figures. `make check` runs the tcltest and pytest suites and then `signoff run` on every configuration in `signoff/`. CI runs `.ci/run`, which installs scikit-rf and pytest and then calls `make check`. You can run one bench at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`.

The last whole `make check` took 2 min 21 s of wall time on 8 cores. The longest bench is p1db at tt, one stepped-amplitude transistor transient of 19 steps of 40 ns, at about 110 s. The lna bench prints its own CPU time as `cpu_s`, which was 2.8 to 4.8 s a run.

## Benches

Every bench feeds rfin from a 50 ohm port, loads rfout with 50 ohm, feeds vcc through a package model (0.1 ohm and 1 nH), drives the trim pins through 1 kohm, and takes iref1 and iref2 from sg13_lv PMOS mirrors. The mirrors run from a 1.3 V rail of their own, outside the power figure, and stay within 2 % of their reference up to the pins' 1.0 V. The fixture is `benches/fixture.spice`.

| Bench | Form | What it prints |
|---|---|---|
| gain | deck | S21 minimum and mean from 3.1 to 10.6 GHz at code 8, S22 at 3.1 GHz |
| lna | Tcl command | one ngspice session over codes 8, 0 to 15 and 8 again, each with .sp and .noise; the trim picks the code; figures at that code, and band average, ripple and S11 at codes 0, 8 and 15 |
| stability | deck | K and delta from 0.1 to 40 GHz at every code |
| power | deck | supply power at code 15 from a transient, with the three pin currents |
| p1db | deck with a Tcl post script | input P1dB at 7 GHz at code 8, and the drift of v(b1) and v(b2) in every step |
| bias | deck | I1 at codes 0, 8 and 15, I2, Vcb of Q1 and Q2 and the iref pin voltages, from short transients |

The lna bench sets each code with `alter` on the trim drivers and never resets, so one mismatch sample is trimmed and measured in one draw. It runs code 8 first and last and fails if the two differ. The noise figure is 1 plus the added noise, referred to the source, over 4 k 290 K 50 ohm, at every corner. The port sources are noiseless, so neither the source's nor the load's own noise enters. The trim procedure (`tcl/coilspan/trim.tcl`) picks the code whose band average, the mean of S21 in dB at 3.1, 6.85 and 10.6 GHz, is nearest its constant of 16.13 dB, the typical mid-code value from the lna bench at tt. When no code lands within 1 dB it raises an error naming the nearest code, and the bench logs it and prints the figures at that code.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `trim_mirror`, `mirror`, `lna_core`, `coil`, `lna` |
| `benches/` | the decks, the lna command and the p1db post script |
| `tcl/coilspan/` | the ngspice runner and reader, band average, ripple, noise figure, tone amplitude, compression point and the trim pick |
| `tests/` | tcltest suites, the scikit-rf cross-check, and their cases in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its plots and their generator, the design review table, and the design failures met on the way |
