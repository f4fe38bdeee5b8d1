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

Stage one's replica is 8 fixed units plus 1, 2, 4 and 8 units switched by trim0 to trim3, and stage two's is 3 units. Everything but the six coils (Lb1, Le1, Ld1, Lf1, Ld2, Lf2) is in `lna_core`, the block that is drawn. Stage two sheds the excess gain of its 7.5 mA in a 7.3 ohm emitter ballast, mirrored in its replica, and has a 20 ohm base stopper on each device for stability near 40 GHz.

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

## Layout

`layout/lna_core.py` draws the core with KLayout's Python from the kit's PCells (npn13G2, rppd, cmim, sg13_lv MOS, ptap1, ntap1), placed and wired by coordinates, and writes `build/gds/lna_core.gds`. The core is 290.5 by 192 um, 55,776 um2. The RF path runs left to right along the bottom edge, in, Cin, Q1, Cc, Q2, Cout and out, with every coil terminal on that edge. Q1's six Nx=10 devices are turned so that their emitters face the bottom edge, where the emitter bus and the e1 pin lie, about 10 um from every emitter. The trim mirror's 23 units sit in a 5 by 5 common-centroid array with the 1-unit group at the centre and dummies at both ends of each row, and stage two's replica sits above Q2 in Q2's orientation between two dummies. The long base resistors are straight rppd segments in series. Substrate ties ring the trim array and flank Q1 and Q2, open where their buses leave, and a tie row lies beside the trim switches' NMOS. Four 57.7 um plates of supply decoupling fill the top, under a TopMetal2 vcc bar.

![Core layout](doc/layout.png)

Each drawn lead from a device to a coil terminal or RF pin is entered in `spice/lna.spice` as a series inductance from its drawn length, by Grover's formula for a bar, since the extraction holds capacitance only. The wiring capacitance of each RF net in the extracted core, printed by the wiring bench of `signoff/lna_core.toml`, against the estimate that the schematic carried before the core was drawn:

| Net | Extracted, fF | Estimate, fF | Lead, pH |
|---|---|---|---|
| in | 15.0 | 20 | 2.4 |
| b1 | 74.7 | 25 | |
| e1 | 56.9 | 15 | 2.8 |
| c1 | 61.9 | 30 | 40.6 |
| f1 | 4.8 | 10 | 2.1 |
| b2 | 53.4 | 25 | |
| c2 | 40.7 | 30 | 32.1 |
| f2 | 4.6 | 10 | 2.1 |
| out | 19.5 | 20 | 1.9 |

The extracted b1 and b2 hold the bottom plates of Cin and Cf1 and of Cc and Cf2 to substrate, about 35 and 33 fF, which the estimates left out. e1 and c1 carry their wide buses, which the estimates did not foresee. Wire resistance is not extracted.

## Results

The table holds the figures of the last whole `signoff run signoff/lna.toml`, on the extracted core (Magic, capacitance only) with its six coils and lead inductances. The worst figure over the four corners is given, and over ten fixed-seed mismatch samples at tt where the row says so. Beside it stands the figure of `signoff sim signoff/lna.toml gain lna stability power p1db bias --schematic`, the same benches on the schematic of `lna_core` with the same coils and leads and no wire loads, so that you can see what the layout cost. The four model rows come from the Verilog-A model, which the model bench fits at each corner from the extracted core. The model bench was not run on the schematic. The run ended SIGNOFF PASS, and the datasheet gives every row at every corner.

| Row | Limit | Extracted | Where | Schematic |
|---|---|---|---|---|
| S21 at code 8, typical (function_tt) | at least 13 dB | 16.15 dB | tt | 16.38 dB |
| S21, trimmed | at least 13 dB | 15.29 dB | ss_hot | 15.48 dB |
| S21 ripple, trimmed | at most 1.5 dB | 0.88 dB | ss_hot | 0.69 dB |
| trim error | at most 1 dB | 0.05 dB | ff_cold | 0.08 dB |
| trim error, mismatch | at most 1 dB | 0.12 dB | tt sample 5 | 0.11 dB |
| S21, trimmed, mismatch | at least 13 dB | 16.00 dB | tt sample 3 | 15.98 dB |
| spread before trim (reported) | none | -0.91 to +0.83 dB | ss_hot, ff_cold | -0.67 to +0.91 dB |
| spread before trim, mismatch (reported) | none | -0.12 to +0.12 dB | tt samples | +0.09 to +0.30 dB |
| S11, trimmed | at most -7 dB | -10.79 dB | ss_hot | -10.85 dB |
| S22, trimmed | at most -7 dB | -9.30 dB | ff_cold | -9.77 dB |
| noise figure, trimmed | at most 4.5 dB | 2.91 dB | ss_hot | 2.84 dB |
| noise figure, stretch | at most 3.5 dB | 2.64 dB | tt | 2.68 dB |
| K, 0.1 to 40 GHz, every code | above 1 | 1.15 | ff_cold | 1.14 |
| delta, 0.1 to 40 GHz, every code | below 1 | 0.985 | ff_cold | 0.984 |
| power at code 15 | at most 24 mW | 20.18 mW | tt | 20.18 mW |
| input P1dB at 7 GHz, transistors | at least -22 dBm | -16.48 dBm | tt | -16.77 dBm |
| input P1dB at 7 GHz, model | at least -22 dBm | -16.83 dBm | ss_cold | not run |
| IIP3 at 7 GHz, 10 MHz spacing, model | at least -13 dBm | -7.34 dBm | ss_cold | not run |
| IIP3, model, stretch | at least -9 dBm | -7.34 dBm | ss_cold | not run |
| band-average S21, model against the extracted transistors | within 1 dB | 0.011 dB | ss_hot | not run |

Both spreads before trim are taken against the trim constant of 16.26 dB, which comes from the extracted run at tt, so the schematic's spreads sit about 0.16 dB higher.

The project's own rows of `signoff/lna.toml`, from the same two runs:

| Row | Limit | Extracted | Where | Schematic |
|---|---|---|---|---|
| code-8 band average minus the trim constant | within 0.15 dB | +0.001 dB | tt | +0.16 dB |
| trim reach down, code 8 to code 0 | at least 1.5 dB | 1.60 dB | tt | 1.52 dB |
| trim reach up, code 8 to code 15 | at least 1.5 dB | 1.67 dB | tt | 1.55 dB |
| S11 at code 0 | at most -9 dB | -10.41 dB | tt | -11.41 dB |
| S11 at code 15 | at most -9 dB | -10.52 dB | tt | -10.44 dB |
| Q1 current against the stated law | within 5 % | +1.5 % | ss_hot | +1.4 % |
| Q2 current against the stated law | within 5 % | -2.1 % | ss_hot | -2.1 % |
| Vcb of Q1 (Vbc below 0 V) | at least 0 V | 0.21 V | ss_cold | 0.21 V |
| Vcb of Q2 (Vbc below 0 V) | at least 0 V | 0.09 V | ss_cold | 0.09 V |
| iref1 pin | at most 1.0 V | 0.88 V | ss_cold | 0.88 V |
| iref2 pin | at most 1.0 V | 0.95 V | ss_cold | 0.95 V |

The drawn core is signed off on its own by `signoff run signoff/lna_core.toml`, which ended SIGNOFF PASS: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction, and these rows.

| Row | Limit | Figure | Where |
|---|---|---|---|
| K of the extracted core with its coils, 0.1 to 40 GHz, every code | above 1 | 1.15 | ff_cold |
| core area (project's own) | at most 80,000 um2 | 55,776 um2 | |
| LU.b, largest distance from N+ outside a well to a tie (project's own) | at most 20 um | 2.5 um | |
| wide-line spaces under their rule (project's own) | none | 0 | |

The stated trim law, the typical curves, the model's figures beside the transistors' at each corner, and a comparison with two published UWB LNAs are in the datasheet, `doc/datasheet.rst`.

## Two tones on the transistors

A memoryless cubic puts IIP3 9.64 dB above P1dB at any tone spacing, while b1 and b2, with poles near 13.7 and 25 MHz, can follow a 10 MHz beat. So one two-tone run on the extracted transistors at tt, 6.995 and 7.005 GHz at -31 dBm each, read over two beat periods after 100 ns of settling, checks the model's IIP3. It is `make twotone`, about 3 minutes, too long for CI.

| Run | IIP3 at 7 GHz, tt | Source |
|---|---|---|
| `make twotone`, transistors | -6.97 dBm | extracted core |
| the same run, model | -6.90 dBm | model fitted in that run |

They differ by 0.07 dB, well inside 1 dB, so the model's third-order term keeps no bias-node memory. This was the one attempt, and no second model form was needed.

Every row of the specification is built and met. `signoff/pending`, which CI prints, holds one 'tool:' item: the kit's KLayout DRC deck does not flag two wide lines that face each other closer than the wide-line space, and the rule bench of `signoff/lna_core.toml` stands in for it.

## Corner crossings

Each bench was also run once outside CI, in a scratch copy of the project whose corner list held four crossings of the specification's ranges: ff at 85 C and 1.14 V with bcs passives and HBT, ff transistors with wcs passives at 27 C, ss transistors with bcs passives at 27 C, and ss at -40 C and 1.26 V. None of these runs had mismatch. The lna, bias, stability and power benches were run there on the extracted core, and p1db and power on the schematic with estimated wire loads before the core was drawn. Every row held at every crossing, apart from the trim constant's row, which the lna bench prints at tt only and so has no figure there.

| Crossing | Spread before trim | Trimmed code | Lowest K | P1dB, schematic | Power |
|---|---|---|---|---|---|
| ff, 85 C, 1.14 V, bcs | -0.13 dB | 9 | 1.31 | -16.02 dBm | 21.17 mW |
| ff, wcs passives, 27 C | +0.93 dB | 4 | 1.50 | -16.77 dBm | 20.27 mW |
| ss, bcs passives, 27 C | -0.99 dB | 12 | 1.31 | -16.72 dBm | 19.99 mW |
| ss, -40 C, 1.26 V | +0.08 dB | 8 | 1.48 | -17.09 dBm | 18.64 mW |

The power column is the supply times the three pin currents, from the extracted core. The widest spread, -0.99 dB with ss transistors and bcs passives, was trimmed to 0.08 dB at code 12. The p1db bench was also run on the extracted core at ss_cold and ff_cold, where Q2's collector sits nearest its base. It gave -16.85 and -16.61 dBm, against -17.07 and -16.91 dBm on the schematic with estimated wire loads.

## Use

You need the sign-off tool `signoff`, which the project does not provide, with ngspice, OpenVAF, KLayout with its Python, Tcl 8.6 with tcltest, Python 3 with numpy, and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, `make` draws the core and runs every bench at the typical corner on it. `make layout` draws the core alone into `build/gds/lna_core.gds`, and `make model` compiles `model/lna.va` into `build/model/lna.osdi`. `make check` compiles the model, writes the Touchstone files, runs the tcltest and pytest suites, and then runs `signoff run` on every configuration in `signoff/`: `signoff/lna.toml` (kind models, every row of the specification on the extracted core with its coils, and the model's rows) and `signoff/lna_core.toml` (kind analog, DRC, LVS, extraction and the core's own rows). CI runs `.ci/run`, which installs numpy, scikit-rf and pytest and then calls `make check`.

You can run one bench at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. `make touchstone` writes `build/touchstone/lna_CORNER.s2p` at the trimmed code of each corner, from 0.1 to 40 GHz, with the figures that the lna bench printed beside it. `make twotone` adds the transistor two-tone to the model bench at tt. `make plots` remakes the datasheet's plots and the layout picture, and `make corners` writes the datasheet's corner table from the last whole run of `signoff/lna.toml`. Neither is part of CI, and both need matplotlib.

The last whole `.ci/run`, in a fresh clone with an empty HOME, took 6 min 14 s of wall time on 8 cores and ended with SIGNOFF PASS on both configurations. A whole `signoff run signoff/lna.toml`, run alone before it, took 5 min 33 s, with its two planted faults. The longest bench is the model bench, about 100 to 110 s of CPU a corner, most of it one stepped-tone transient of 9 steps of 40 ns on the extracted core. Its fault reruns it at every corner. The model bench and the lna bench print their own CPU time as `cpu_s`, ngspice, OpenVAF and the fit included.

## Benches

Every bench of `signoff/lna.toml` feeds rfin from a 50 ohm port, loads rfout with 50 ohm, feeds vcc through a package model (0.1 ohm and 1 nH), drives the trim pins through 1 kohm, and takes iref1 and iref2 from sg13_lv PMOS mirrors. The mirrors run from a 1.3 V rail of their own, outside the power figure, and stay within 2 % of their reference up to the pins' 1.0 V. The fixture is `benches/fixture.spice`.

| Bench | Form | What it prints |
|---|---|---|
| gain | deck | S21 minimum and mean from 3.1 to 10.6 GHz at code 8, S22 at 3.1 GHz |
| lna | Tcl command | one ngspice session over codes 8, 0 to 15 and 8 again, each with .sp and .noise; the trim picks the code; figures at that code, and band average, ripple and S11 at codes 0, 8 and 15; a second session writes the Touchstone file at that code |
| stability | deck | K and delta from 0.1 to 40 GHz at every code, the code and frequency of the lowest K and the highest delta, and I1 and I2 at code 8 |
| power | deck | supply power at code 15 from a transient, the supply times the three pin currents |
| p1db | deck with a Tcl post script | input P1dB at 7 GHz at code 8, and the drift of v(b1) and v(b2) in every step |
| bias | deck | I1 at codes 0, 8 and 15, I2, Vcb of Q1 and Q2 and the iref pin voltages, from short transients |
| model | Tcl command | trims the extracted core, fits the model from .sp, .noise and a stepped 7 GHz tone at that code, then compiles and measures the model: its band average against the transistors', P1dB, IIP3 from two tones, IIP3 minus P1dB, the noise figure of both at 3.1, 6.85 and 10.6 GHz, and its CPU time |

`signoff/lna_core.toml` runs the stability deck on the extracted core, which it instantiates as `lna` with its coils and leads in the same fixture, and two commands that no corner changes.

| Bench | Form | What it prints |
|---|---|---|
| rules | Python command | LU.b's largest distance from N+ outside a well to a substrate tie, and the wide-line spaces under their rule on Metal1, Metal2 to 5 and TopMetal2, measured on the GDS by `layout/rules.py` |
| wiring | Tcl command | the extracted wiring capacitance of each RF net against its estimate |

The lna bench sets each code with `alter` on the trim drivers and never resets, so one mismatch sample is trimmed and measured in one draw. It runs code 8 first and last and fails if the two differ. The noise figure is 1 plus the added noise, referred to the source, over 4 k 290 K 50 ohm, at every corner. The port sources are noiseless, so neither the source's nor the load's own noise enters. The trim procedure (`tcl/coilspan/trim.tcl`) picks the code whose band average, the mean of S21 in dB at 3.1, 6.85 and 10.6 GHz, is nearest its constant of 16.26 dB, the typical mid-code value from the lna bench at tt on the extracted core. When no code lands within 1 dB it raises an error naming the nearest code, and the bench logs it and prints the figures at that code.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project, and must turn a passing item into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| Le1's 0.115 nH typed as 115 nH in `spice/lna.spice` | `signoff/lna.toml` | row function_tt (-7.6 dB) |
| the substrate tie beside the trim switches left out of the layout | `signoff/lna_core.toml` | row latchup_tie_distance |
| trim2 and trim3 wired to each other's unit groups in the layout | `signoff/lna_core.toml` | LVS |
| Ld2's 3.25 nH typed as 32.5 nH in `spice/lna.spice` | `signoff/lna.toml` | row p1db_model (-22.26 dBm at tt, -22.39 dBm at ff_cold) |

With Ld2 ten times too large, the trim still finds a code at every corner, but Q2's collector swings further for the same output, so the amplifier compresses about 6 dB earlier. On the transistors at tt, the model bench's own stepped tone gave -21.80 dBm in a run of the fault's copy outside CI, which the p1db row, judged on the transistors at tt only, would pass.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `trim_mirror`, `mirror`, `lna_core`, `coil`, `lna` |
| `layout/` | the core's layout script, the layout picture's script and the project's own rule script |
| `benches/` | the decks, the lna, model and wiring commands and the p1db post script |
| `model/` | the Verilog-A model `lna.va` and its fit, `fit.py` |
| `tcl/coilspan/` | the ngspice runner and reader, the extracted netlist's reader, band average, ripple, noise figure, tone amplitude, compression point, the two-tone intercept and the trim pick |
| `tests/` | tcltest suites, the scikit-rf cross-check and Touchstone read-back, the fit's and the rule script's tests, their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its plots, its corner table and their generators, the design review table, and the design failures met on the way |
