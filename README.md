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

`layout/lna_core.py` draws the core with KLayout's Python from the kit's PCells (npn13G2, rppd, cmim, sg13_lv MOS, ptap1, ntap1), placed and wired by coordinates, and writes `build/gds/lna_core.gds`. The core is 290.5 by 192 um, 55,776 um2. The RF path runs left to right along the bottom edge, in, Cin, Q1, Cc, Q2, Cout and out, with every coil terminal on that edge. Q1's six Nx=10 devices are turned so that their emitters face the bottom edge, where the emitter bus and the e1 pin lie, about 10 um from every emitter. The trim mirror's 23 units sit in a 5 by 5 common-centroid array with the 1-unit group at the centre and dummies at both ends of each row, and stage two's replica sits above Q2 in Q2's orientation between two dummies. The long base resistors are straight rppd segments in series. Substrate ties ring the trim array and flank Q1 and Q2, open where their buses leave, a tie row lies beside the trim switches' NMOS, and a ptap1 under each of the two inner dummies of the array's centre row ties its middle. The script also writes a LEF abstract of the core, `build/gds/lna_core.lef`, with each labelled port as a pin on its own metal and every metal layer obstructed over the rest. Four 57.7 um plates of supply decoupling fill the top, under a TopMetal2 vcc bar.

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
| trim error, code picked at that corner | at most 1 dB | 0.05 dB | ff_cold | 0.08 dB |
| trim error, mismatch, code picked for that sample | at most 1 dB | 0.12 dB | tt sample 5 | 0.11 dB |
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

The two trim-error rows pick the code again at each corner and sample. With a code picked once at 27 C and 1.2 V and held, the band average lies up to 0.60 dB from the constant, as the held row below gives.

Both spreads before trim are taken against the trim constant of 16.26 dB, which comes from the extracted run at tt, so the schematic's spreads sit about 0.16 dB higher.

The project's own rows of `signoff/lna.toml`, from the same two runs:

| Row | Limit | Extracted | Where | Schematic |
|---|---|---|---|---|
| code-8 band average minus the trim constant | within 0.15 dB | +0.001 dB | tt | +0.16 dB |
| band average with the code picked at 27 C and 1.2 V, held at the corner, distance from the trim constant | at most 1 dB | 0.60 dB | ff_cold | not run |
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
| LU.b, largest distance from N+ outside a well to a contacted tie (project's own) | at most 20 um | 17.06 um | |
| wide-line spaces under their rule (project's own) | none | 0 | |

The stated trim law, the typical curves, the model's figures beside the transistors' at each corner, and a comparison with two published UWB LNAs are in the datasheet, `doc/datasheet.rst`.

## Two tones on the transistors

A memoryless cubic puts IIP3 9.64 dB above P1dB at any tone spacing, while b1 and b2, with poles near 13.7 and 25 MHz, can follow a 10 MHz beat. So one two-tone run on the extracted transistors at tt, 6.995 and 7.005 GHz at -31 dBm each, read over two beat periods after 100 ns of settling, checks the model's IIP3. It is `make twotone`, about 3 minutes, too long for CI.

| Run | IIP3 at 7 GHz, tt | Source |
|---|---|---|
| `make twotone`, transistors | -6.97 dBm | extracted core |
| the same run, model | -6.90 dBm | model fitted in that run |

They differ by 0.07 dB, well inside 1 dB, so at tt the bias nodes' memory at a 10 MHz beat does not show in the transistors' IIP3. The model's IIP3 was held to a transistor two-tone at tt only. At ff_cold the transistors' IIP3 lies below the model's, so the model's IIP3 rows at the other corners are the model's and not the transistors'.

Every row of the specification is built and met for the single-ended `lna`, and for the differential `dlna`, and every planted fault is caught. `signoff/pending`, which CI prints, holds one 'tool:' item for both cores: the kit's KLayout DRC deck does not flag two wide lines that face each other closer than the wide-line space, and the rule benches of `signoff/lna_core.toml` and `signoff/dlna_core.toml` stand in for it.

## Corner crossings

Each bench was also run once outside CI, in a scratch copy of the project whose corner list held four crossings of the specification's ranges: ff at 85 C and 1.14 V with bcs passives and HBT, ff transistors with wcs passives at 27 C, ss transistors with bcs passives at 27 C, and ss at -40 C and 1.26 V. None of these runs had mismatch. The lna, bias, stability and power benches were run there on the extracted core, and p1db and power on the schematic with estimated wire loads before the core was drawn. The hold bench was run there later on the extracted core, and also at tt at -40 C and 1.26 V and at 85 C and 1.14 V. Every row held at every crossing, apart from the trim constant's row, which the lna bench prints at tt only and so has no figure there.

| Crossing | Spread before trim | Trimmed code | Held code and its distance | Lowest K | P1dB, schematic | Power |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.14 V, bcs | -0.13 dB | 9 | 7, 0.33 dB | 1.31 | -16.02 dBm | 21.17 mW |
| ff, wcs passives, 27 C | +0.93 dB | 4 | 4, 0.10 dB | 1.50 | -16.77 dBm | 20.27 mW |
| ss, bcs passives, 27 C | -0.99 dB | 12 | 12, 0.08 dB | 1.31 | -16.72 dBm | 19.99 mW |
| ss, -40 C, 1.26 V | +0.08 dB | 8 | 10, 0.52 dB | 1.48 | -17.09 dBm | 18.64 mW |
| tt, -40 C, 1.26 V | | | 8, 0.50 dB | | | |
| tt, 85 C, 1.14 V | | | 8, 0.45 dB | | | |

The held code is the one that the trim procedure picked at 27 C and 1.2 V on the crossing's process, passives and HBT, and the distance is that of its band average at the crossing from the constant. With 30 mismatch samples at each of the two tt crossings, the largest distance was 0.64 dB at -40 C and 1.26 V and 0.57 dB at 85 C and 1.14 V.

The power column is the supply times the three pin currents, from the extracted core. The widest spread, -0.99 dB with ss transistors and bcs passives, was trimmed to 0.08 dB at code 12. The p1db bench was also run on the extracted core at ss_cold and ff_cold, where Q2's collector sits nearest its base. It gave -16.85 and -16.61 dBm, against -17.07 and -16.91 dBm on the schematic with estimated wire loads.

## Differential version

`dlna` is the differential version of coil-span, for a receiver fed by a balun or a differential antenna. Each half is the single-ended circuit, resized, with its own six coils and an output coil, and sees 50 ohm of the 100 ohm differential source. One trim mirror biases both Q1 bases through two equal base resistors, and one stage-two mirror both Q2 bases, so one 4-bit code trims both halves. Its switched low-gain mode is for strong nearby transmitters, another UWB node a few centimetres away or a WLAN transmitter in the band, which would drive the amplifier into compression. In low gain both replica nodes are clamped to ground, so Q1 and Q2 carry no current, output switches cut the idle amplifier from the outputs, and a passive bypass carries the signal. `dlna_core` is drawn, and every `dlna` row runs on its extracted netlist. Its Verilog-A model covers both modes and the change between them, and its datasheet is `doc/dlna_datasheet.rst`.

```
            +--Ca--Sa--ma======= bypass line, outside the core =======mb--Sb--+
            |           |                                                     |
            |          Sh                                                     |
 rfinp--Lb1p--inp--Cin--b1p--Q1p--c1p--Cc--b2p--Q2p--c2p--Cout--co--So--outp--Lop--rfoutp
                        |     |              |     |
                        Rb1p  e1p--Le1p--gnd Rb2p  e2p--gnd    (Ld1p, Lf1p, Ld2p, Lf2p as in lna)
                        |                    |                  |
  iref1--shared trim mirror (8+1+2+4+8, trim[3:0])    iref2--shared stage-two mirror, e2r--gnd
                        |                    |                  |
                        Rb1n                 Rb2n  e2n--gnd
                        |     |              |     |
 rfinn--Lb1n--inn--Cin--b1n--Q1n--c1n--Cc--b2n--Q2n--c2n--Cout--co--So--outn--Lon--rfoutn
            |                                                                     |
            +--Ca--Sa--ma======= bypass line, outside the core =======mb--Sb--+

 lowgain--two inverters: hg (high in high gain) to So and the shunt switches,
          lg (high in low gain) to the series switches and the replica clamps
```

| Block | File | Contents |
|---|---|---|
| stage 1 | `spice/dlna_stage1.spice` | Q1 as forty Nx=1 devices, 40 units at 2.6 mA at code 8, Rf1 255 ohm, Cf1, Cin |
| stage 2 | `spice/dlna_stage2.spice` | Q2 as twenty Nx=1 devices with 200 ohm base stoppers, 20 units at 3.6 mA and no ballast, emitters on their own terminal e2, Rf2 147 ohm, Cf2, Cc, Cout, and the 64 um output switch So |
| trim mirror | `spice/dlna_trim_mirror.spice` | the shared 8 + 1 + 2 + 4 + 8 unit replica at a ratio of 40 units to each Q1, its switches, Rb1p and Rb1n |
| mirror | `spice/dlna_mirror.spice` | the shared 2-unit replica at a ratio of 10 to each Q2 with its emitters on e2r, Rb2p and Rb2n |
| bypass | `spice/dlna_bypass.spice` | one half's input part (4 pF coupling Ca, a 40 um series switch Sa, a 10 um shunt switch Sh) and output part (a 64 um series switch Sb straight onto out), 18 kohm to 0 V and 9.3 kohm gate resistors |
| mode | `spice/dlna_mode.spice` | the two sg13_lv inverters and the replica clamps |
| core | `spice/dlna_core.spice` | both halves, shared bias, two bypasses, mode, and 20 pF of decoupling in two banks, one plate of each behind 10 ohm |
| top | `spice/dlna.spice` | `dlna_core`, the fourteen coils, the drawn leads, the emitter returns and the bypass lines |

The reasons for each size stand beside the device. Every unit and half is its own instance, so each device draws its own mismatch. The kit draws each npn13G2's area with a 10 % sigma whatever its Nx, so every emitter unit of Q1 and Q2 is a device of its own, which holds mode conversion under mismatch. The 10 ohm in series with one plate of each bank damps the package's 1 nH against the plates, which otherwise resonate near 1.1 GHz in both the differential and the common-mode loop.

The output coil Lop (0.4 nH, the same Q of 10 as every coil) tunes out the capacitance of the output switch So and the bypass switch Sb at outp, which sets the low-gain output match. The bypass has no coupling plate at its output, so Sb joins outp directly, and Rb and So's channel hold outp at 0 V. The bypass is drawn in two parts, one beside inp and one beside outp, and the line between its ends ma and mb runs outside the core along its outer edge. `spice/dlna.spice` enters that line as a pi of 0.29 nH, 0.34 ohm and 2 x 15 fF (313 um of 10 um TopMetal2 with the drawn ends).

### Ports and modes

| Pin | Direction | Level | Notes |
|---|---|---|---|
| rfinp, rfinn | input | 100 ohm differential | AC-coupled inside |
| rfoutp, rfoutn | output | 100 ohm differential | AC-coupled inside |
| vcc | supply | 1.14 to 1.26 V | 20 pF of decoupling in the core |
| gnd | ground | 0 V | substrate |
| iref1 | current sink | 1.0 mA at 27 C, PTAT, for both Q1s | at most 1.0 V in high gain, near 0 V in low gain |
| iref2 | current sink | 0.36 mA at 27 C, PTAT, for both Q2s | as iref1 |
| trim3..trim0 | static inputs | 0 or vcc | code 15 is the highest current and gain |
| lowgain | static input | 0 or vcc | 0 is high gain |

| lowgain | Amplifier | Bypass | Use |
|---|---|---|---|
| 0 | on, trimmed, output switches on | series switches off, shunt switch on | normal reception |
| vcc | off, both replica nodes clamped to gnd, output switches off | series switches on, shunt switch off | strong signals |

In low gain the reference pins' current flows into the clamps. You may turn the references off there, since the power figure below counts them.

The core adds the terminals of each half's coils and leads (inp, e1p, c1p, f1p, c2p, f2p, e2p, outp, and the same with the suffix n), the bypass line's ends (map, mbp, man, mbn) and the stage-two replica's emitter return e2r. Tie e2p, e2n and e2r to one ground point that carries no other current, since the stage-two mirror's ratio holds only while the three returns meet there.

### Layout

`layout/dlna_core.py` draws the core with KLayout's Python from the kit's PCells, placed and wired by coordinates, and writes `build/gds/dlna_core.gds`. It shares the drawing helpers of `layout/draw.py` with `layout/lna_core.py`, whose GDS they leave unchanged. The core is 340 by 362 um, 123,080 um2.

![Differential core layout](doc/dlna_layout.png)

Half p is one cell, `dlna_half`, 340 by 136 um, placed once as drawn above a 90 um centre band and once mirrored below it, so that the halves extract alike and mode conversion comes from mismatch alone. Each half runs left to right from inp on the left edge through Cin, with the bypass's input part beside it, Q1, Cc, Q2 and Cout to the output switch and outp on the right edge. Its coil terminals and the bypass line's ends lie on the core's outer edge. Q1's forty units sit in six rows under a TopMetal2 emitter sheet that runs out to the e1 terminal, with a row of substrate ties between the second and third rows, placed so that the current-weighted mean row and the e1 lead stay where they were, and Q2's twenty units in five rows under a sheet of their own that runs out to e2 and touches no other ground. Each half's decoupling bank, two plates and the damper between them, sits between stage one and stage two beside the c1 terminal, and takes vcc from the centre line, so each half closes its RF loop locally and alike.

The centre band holds the shared bias. The trim replica's 23 units sit in a 5 by 7 common-centroid array with dummies, centred on the centre line, with its switches, clamps and base resistor bank to the left. The stage-two replica sits at the right end between dummies, its emitters on a bus of their own to e2r. Rb1p and Rb1n, and Rb2p and Rb2n, are mirrored pairs that leave the replica nodes on the centre line and run equal lengths to each half's base. vcc and gnd enter on the left edge at the centre line, and the mode block beside them drives hg and lg to both ends of both halves. A ptap1 under each of the two inner dummies of the array's centre row ties its middle. The script also writes a LEF abstract, `build/gds/dlna_core.lef`, with its 30 pins on their own metals and every metal layer obstructed over the rest, which the lef check of `signoff/dlna_core.toml` compares with the layout.

Each drawn lead from a device to a coil terminal, RF pin or e2 terminal is entered in `spice/dlna.spice` as a series inductance by Grover's formula for a bar, since the extraction holds capacitance only. The emitter returns are entered as resistances, computed from the drawn vias and sheets with the kit's sheet and via resistances.

| Lead | Drawn | Entered |
|---|---|---|
| inp | 28.5 um of 10 um TopMetal2 to a bar over Cin's and Ca's top plates | 13.1 pH |
| e1 | the emitter sheet, 31.7 um from its current-weighted mean row to the edge, 46.9 um wide | 8.0 pH |
| c1 | 21.5 um of 3 um Metal5 and 12.4 um of 4 um TopMetal2 | 18.0 pH |
| f1 | 2.4 um of Metal1 and 8 um of 4 um TopMetal2 | 3.3 pH |
| c2 | 20.5 um of 4 um Metal5 and 11.5 um of 4 um TopMetal2 | 15.8 pH |
| f2 | 2.1 um of Metal1 and 6 um of 4 um TopMetal2 | 2.2 pH |
| e2 | the emitter sheet, 30 um from its current-weighted mean row to the edge, 25.2 um wide | 9.4 pH and 0.29 ohm |
| e2r | the replica's emitter bus, 7 by 28 um from Metal2 to TopMetal2 | 0.70 ohm |
| outp | the switches' Metal1 drain bars to the edge pad | 1.6 pH |

Q2's return is twenty unit stacks of 12 Via2, 12 Via3, 12 Via4, two TopVia1 and one TopVia2 each (about 4.5 ohm a unit at the kit's typical 9, 2.2 and 1.1 ohm a via) in parallel, with 1.1 squares of TopMetal2 sheet, 0.235 ohm, and the Via1 inside each npn13G2 cell (1.1 ohm a unit), 0.056 ohm more. The replica's bus, 0.153 ohm, was solved on a 0.05 um grid of its sheets and vias, and its two cells' Via1 add 0.55 ohm. At the kit's high via resistance Q2's return would be about twice as large. These are typical values, and no corner changes them. Q1's rows lie 10 to 51 um from the outer edge, so its farthest emitters see about 15.7 pH, while the entered lead is the current-weighted mean. The wire between Q1's collector bus and Cc's top plate, about 111 um and 68 pH across the gap beside the bank, is inside the core and is not entered. Entered by hand in a scratch copy of the schematic, it moved the dlna bench's code-8 band average at tt by -0.02 dB, Sdd11 at ss_hot from -14.03 to -13.79 dB and the noise figure by under 0.01 dB.

The extracted capacitance of each RF net, printed by the wiring bench of `signoff/dlna_core.toml`, against the estimate that the schematic carried before the core was drawn. Half n's nets extract exactly as half p's.

| Net | Extracted, fF | Estimate, fF |
|---|---|---|
| inp | 34.9 | 15 |
| b1p | 96.9 | 75 |
| e1p | 60.1 | 57 |
| c1p | 72.3 | 62 |
| f1p | 4.5 | 5 |
| b2p | 67.4 | 53 |
| c2p | 37.2 | 41 |
| f2p | 4.5 | 5 |
| outp | 22.7 | 20 |
| a, between Ca and Sa | 37.9 | 10 |
| map | 10.6 | 5 |
| mbp | 11.8 | 5 |
| co, So's channel | 29.4 | 10 |

a and co hold the bottom plates of Ca and Cout to substrate, which the estimates left out, and inp holds its wide lead over both top plates. Wire resistance is not extracted.

### Results

The table holds the figures of the last whole `signoff run signoff/dlna.toml`, in the `.ci/run` recorded under Use, on the extracted `dlna_core` (Magic, capacitance only) with its fourteen coils, the drawn leads, the emitter returns and the bypass lines. The worst figure over the four corners is given, or over 40 fixed-seed mismatch samples at tt where the row says so. Every row was met, and the run ended SIGNOFF PASS.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| Sdd21 at code 8, typical (function_tt) | at least 13 dB | 16.46 dB | tt |
| Sdd21, trimmed | at least 13 dB | 15.91 dB | ss_hot |
| Sdd21 ripple, trimmed | at most 1.5 dB | 0.69 dB | ss_hot |
| trim error, code picked at that corner | at most 1 dB | 0.13 dB | ff_cold |
| trim error, mismatch, code picked for that sample | at most 1 dB | 0.12 dB | tt sample 9 |
| Sdd21, trimmed, mismatch | at least 13 dB | 16.36 dB | tt sample 2 |
| spread before trim (reported) | none | -0.51 to +0.15 dB | ss_hot, ff_cold |
| spread before trim, mismatch (reported) | none | -0.34 to +0.62 dB | tt samples |
| Sdd11, trimmed | at most -7 dB | -10.77 dB | ss_cold |
| Sdd22, trimmed | at most -7 dB | -12.25 dB | ff_cold |
| noise figure, trimmed | at most 4.5 dB | 3.67 dB | ss_hot |
| noise figure, stretch, typical | at most 3.5 dB | 3.21 dB | tt |
| K, 0.1 to 40 GHz, every code and both modes | above 1 | 1.051 | ss_cold |
| delta, 0.1 to 40 GHz, every code and both modes | below 1 | 0.959 | ff_cold |
| power at code 15 | at most 24 mW | 21.13 mW | tt |
| input P1dB at 7 GHz, transistors | at least -22 dBm | -12.00 dBm | tt |
| input P1dB at 7 GHz, model | at least -22 dBm | -14.78 dBm | ss_hot |
| IIP3 at 7 GHz, 10 MHz spacing, model | at least -13 dBm | -5.26 dBm | ss_hot |
| IIP3, model, stretch | at least -9 dBm | -5.26 dBm | ss_hot |
| band-average Sdd21, model against the extracted transistors | within 1 dB | 0.110 dB | ff_cold |
| input P1dB, model minus the transistors' stepped tone, typical (project's own) | within 1 dB | -0.10 dB | tt |
| K of the common-mode two-port (project's own) | above 1 | 1.050 | ss_cold |
| Sdd12 in the band (project's own) | at most -25 dB | -31.25 dB | ff_cold |
| Scd21 minus Sdd21, mismatch (project's own) | at most -25 dB | -31.42 dB | tt sample 22 |
| low-gain Sdd21 (project's own) | at least -6 dB | -4.06 dB | ss_hot |
| low-gain ripple (project's own) | at most 1.5 dB | 0.38 dB | ss_hot |
| gain step, trimmed high gain minus low gain (project's own) | at least 15 dB | 19.36 dB | ff_cold |
| low-gain Sdd11 (project's own) | at most -7 dB | -8.14 dB | ss_hot |
| low-gain Sdd22 (project's own) | at most -7 dB | -14.07 dB | ss_hot |
| low-gain noise figure (project's own) | at most 8 dB | 4.66 dB | ss_hot |
| low-gain input P1dB at 7 GHz, transistors (project's own) | at least -3 dBm | +10.54 dBm | ss_hot |
| low-gain IIP3 at 7 GHz, transistors (project's own) | at least +5 dBm | +28.59 dBm | tt |
| low-gain input P1dB, model (project's own) | at least -3 dBm | +10.47 dBm | ss_hot |
| low-gain IIP3, model (project's own) | at least +5 dBm | +28.78 dBm | ss_hot |
| low-gain band-average Sdd21, model against the transistors (project's own) | at most 1 dB | 0.164 dB | ss_cold |
| low-gain P1dB, model minus transistors, typical (project's own) | within 1 dB | +0.01 dB | tt |
| low-gain IIP3, model minus transistors, typical (project's own) | within 1 dB | +0.40 dB | tt |
| low-gain power (project's own) | at most 3 mW | 1.66 mW | tt |
| low-gain vcc pin current (project's own) | at most 10 uA | 0.0094 uA | tt |
| mode change, both edges (project's own) | at most 200 ns | 90.3 ns | ss_cold |
| band average with the code picked at 27 C and 1.2 V, held at the corner, distance from the trim constant (project's own) | at most 1 dB | 0.25 dB | ss_cold |
| code-8 band average minus the trim constant (project's own) | within 0.15 dB | -0.027 dB | tt |
| trim reach down, code 8 to code 0 (project's own) | at least 1.5 dB | 2.03 dB | tt |
| trim reach up, code 8 to code 15 (project's own) | at least 1.5 dB | 2.20 dB | tt |
| Sdd11 at code 0 (project's own) | at most -9 dB | -9.64 dB | tt |
| Sdd11 at code 15 (project's own) | at most -9 dB | -14.33 dB | tt |
| Q1 current against the stated law (project's own) | within 5 % | +1.42 % | ss_hot |
| Q2 current against the stated law (project's own) | within 5 % | -3.74 % | ss_hot |
| Vcb of Q1 (project's own) | at least 0 V | 0.24 V | ss_cold |
| Vcb of Q2 (project's own) | at least 0 V | 0.24 V | ss_cold |
| iref1 pin (project's own) | at most 1.0 V | 0.87 V | ss_cold |
| iref2 pin (project's own) | at most 1.0 V | 0.87 V | ss_cold |

The two trim-error rows pick the code again at each corner and sample. With a code picked once at 27 C and 1.2 V and held, the band average lies up to 0.25 dB from the constant, as the held row gives.

The model's high-gain IIP3 is that of the cubic fitted to the stepped tone, and it lies well above the transistors'. A two-tone on the extracted transistors gives an IIP3 several dB below the model's at every corner where it was run, and no bench of `dlna` runs it. So the IIP3 rows above judge the model, as the specification asks, and `dlna`'s gain over `lna` is about 4.5 dB of P1dB. The model stands for the amplifier in gain, match, noise and P1dB.

The trim constant of `dlna` is 16.53 dB, the code-8 band average of the dlna bench at tt on the extracted core, apart from lna's 16.26 dB. It was read before the emitter returns took the cells' own vias, which moved the band average by 0.02 dB. The stated bias law comes from the bias bench at tt on the extracted core.

`signoff run signoff/dlna_core.toml`, in the same `.ci/run`, ended SIGNOFF PASS: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction, both planted faults, and these rows.

| Row | Limit | Figure | Where |
|---|---|---|---|
| K of the extracted core with its coils, 0.1 to 40 GHz, every code and both modes | above 1 | 1.050 | ss_cold |
| core area (project's own) | at most 160,000 um2 | 123,080 um2 | |
| LU.b, largest distance from N+ outside a well to a contacted tie (project's own) | at most 20 um | 15.34 um | |
| wide-line spaces under their rule (project's own) | none | 0 | |

Three of the plan's design budgets, which are targets and not rows, are missed on the extracted core. The lowest K is 1.05 against a budget of 1.1, in low gain near 0.1 GHz, where the coupling capacitors reflect nearly all of the signal. The highest delta is 0.959 against 0.95, at code 15 and 0.1 GHz, for the same reason at the amplifier's coupling capacitors. Low-gain Sdd11 is -8.14 dB at ss_hot against the -9 dB that the core held on its schematic before it was drawn (-9.62 dB), because the drawn inp and a carry 20 and 28 fF more than their estimates, most of it the bottom plate of Ca and the wide lead over both top plates. Low-gain Sdd22 is now -14.07 dB at worst, against -7.27 dB before the output coils.

The bypass's cost in high gain was read from one dlna bench run at tt in a scratch copy with both bypasses left out and the output switches replaced by 1 mohm, on the extracted netlist of the first whole drawn core. There the code-8 band average was 17.85 dB and the noise figure at most 3.06 dB, against 16.95 dB and 3.11 dB with them. So the bypass and output switches cost 0.89 dB of Sdd21 and 0.04 dB of noise figure, against 1.92 dB before the output coils and the wider switches, and against a budget of 0.3 dB, which stays missed.

### Runs outside CI

Each short bench (gain, dlna, hold, stability, power, mode and bias) ran once on the extracted core, without mismatch, at four crossings of the specification's ranges, in a scratch copy whose corner list held them: ff at 85 C and 1.14 V with bcs passives and HBT, ff transistors with wcs passives at 27 C and 1.2 V, ss transistors with bcs passives at 27 C and 1.2 V, and ss at -40 C and 1.26 V. The hold bench ran there with 30 mismatch samples too, and at tt at -40 C and 1.26 V and at 85 C and 1.14 V. Every row that is held at every corner held at every crossing.

| Crossing | Spread before trim | Trimmed code | Held code and its distance | Sdd21 trimmed, minimum | Sdd11 | Low-gain Sdd11 | Lowest K | Power at code 15 |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.14 V, bcs | -0.42 dB | 9 | 8, 0.42 dB | 16.12 dB | -13.20 dB | -10.41 dB | 1.066 | 24.06 mW |
| ff, wcs passives, 27 C | +1.29 dB | 3 | 3, 0.04 dB | 16.34 dB | -10.81 dB | -10.59 dB | 1.051 | 21.32 mW |
| ss, bcs passives, 27 C | -1.47 dB | 13 | 13, 0.02 dB | 16.43 dB | -12.47 dB | -8.72 dB | 1.060 | 20.82 mW |
| ss, -40 C, 1.26 V | +0.17 dB | 7 | 9, 0.45 dB | 15.95 dB | -10.56 dB | -8.83 dB | 1.046 | 17.19 mW |
| tt, -40 C, 1.26 V | | | 8, 0.25 dB | | | | | |
| tt, 85 C, 1.14 V | | | 8, 0.33 dB | | | | | |

The held code is the one that the trim procedure picked at 27 C and 1.2 V on the crossing's process, passives and HBT, and the distance is that of its band average at the crossing from the constant. Over the 30 mismatch samples the largest distance was 0.45 dB at ff, 85 C and 1.14 V, 0.15 dB and 0.17 dB at the two crossings at 27 C, 0.46 dB at ss, -40 C and 1.26 V, and 0.41 and 0.42 dB at the two tt crossings. The mode change took 90.5 ns at most and Q2's current stayed within 2.4 % of its law.

The power row is specified at tt, 1.2 V and 27 C. At ff, 85 C and 1.14 V, code 15 draws 24.06 mW, since iref2 and with it Q2's current rise with absolute temperature, though a code picked at 27 C stays near 8 there. The rows that the sign-off holds at tt alone print there too, and Sdd11 at code 0 stayed at -9.05 dB or lower at every crossing. The p1db and model_low benches were not run at the crossings on the extracted core, since each takes 10 to 15 minutes.

The dlna bench also ran once with 40 mismatch samples at ss_hot on the extracted core. Its worst mode conversion was -32.84 dB, its worst trim error 0.15 dB and its lowest trimmed Sdd21 15.69 dB.

`make modetone` repeats the mode change at tt with a -40 dBm 7 GHz tone at the inputs and reads the output tone, relative to its final high-gain level, in windows after each edge. `make modelmodetone` does the same on the model that the model bench fits at tt. Each was run once on the drawn core, outside CI, and the datasheet gives both tables side by side. The transistors' run gave these levels.

| Window after the edge | To low gain | To high gain |
|---|---|---|
| 0 to 5 ns | -16.32 dB | -29.43 dB |
| 5 to 10 ns | -19.45 dB | -33.25 dB |
| 10 to 20 ns | -19.44 dB | -33.47 dB |
| 20 to 40 ns | -19.44 dB | -17.31 dB |
| 40 to 80 ns | -19.44 dB | -1.43 dB |
| 80 to 160 ns | -19.44 dB | -0.03 dB |
| 160 to 280 ns | -19.44 dB | -0.00 dB |

Sdd21 reaches its low-gain value within 5 ns. Going back to high gain, the bypass opens at once while the amplifier takes about 40 ns to wake, so the signal is 33 dB down for the first 20 ns, and Sdd21 is within 0.1 dB of its final value from 80 ns. The run took 20 min of wall time on the extracted core, which is why it is not part of CI. The model follows the wake from 20 ns on, but between 5 and 20 ns it falls to -77 to -98 dB where the transistors leak at -33 dB, since its leak term is not fitted.

### Differential benches

Every bench of `signoff/dlna.toml` uses `benches/dlna_fixture.spice`: the supply through the package, the reference mirrors on their own rail, the trim drivers and the lowgain driver through 1 kohm, and an ideal balun of controlled sources for .noise, which is test equipment outside the IP. S-parameters come from one four-port .sp, ports 1 and 2 at rfinp and rfinn and 3 and 4 at rfoutp and rfoutn, each 50 ohm, converted to mixed mode in `tcl/coilspan/mixed.tcl` with 100 ohm differential and 25 ohm common-mode references. The noise figure comes from .noise with the balun driving the inputs through the noiseless port sources, referred to 4 k 290 K 100 ohm.

| Bench | Form | What it prints | CPU at tt |
|---|---|---|---|
| gain | deck with a Tcl post | Sdd21 minimum and band average at code 8, high gain | 5 s |
| dlna | Tcl command | one session: high gain at codes 8, 0 to 15 and 8 with .sp and .noise, the trim, the figures at the trimmed code, and code 8's band average and noise figure; then low gain in the same draw, with the idle currents from a transient. Without mismatch a second session writes the four-ports of both modes from 0.1 to 40 GHz and the group delay of Sdd21 at each HRP channel centre | 42 s |
| hold | Tcl command | one session over codes 8, 0 to 15 and 8 with .sp at the band points, first at 27 C and 1.2 V and then at the corner's temperature and supply; the trim picks the code from the first set, and the bench prints that code's band average at the corner and its distance from the constant | 12 s |
| stability | deck with a Tcl post | K and delta of Sdd and K of Scc at every code and in low gain, where each worst lies, and the stage currents at code 8 | 22 s |
| power | deck | power at codes 15 and 8 in high gain, and power and vcc pin current in low gain, from transients | 48 s |
| p1db | deck with a Tcl post | differential stepped tone at 7 GHz, code 8, high gain, with the bias drift of each step | 1200 s |
| model_low | Tcl command | low gain at code 8: the stepped tone from +4 to +14 dBm with the drift of the bypass channel and the idle currents, and at tt two tones at 6.995 and 7.005 GHz, in one session; a four-port from 0.1 to 40 GHz and .noise; then the fit of the low-gain path, the model's own runs, and the model's P1dB, IIP3, band average and group delay against the transistors' | 858 to 1152 s |
| model | Tcl command | its own trim, a four-port from 0.1 to 40 GHz and .noise in both modes at the trimmed code, a stepped tone of three steps around the compression point and a tone-free mode transient; then the fit, the model's own runs, and the model's P1dB, IIP3, IIP3 minus P1dB, IM3 slope over a swept two-tone, band average, noise figure, match and group delay against the transistors' | 355 to 504 s |
| mode | deck with a Tcl post | a tone-free transient with the supply ramped over 100 ns, then lowgain to vcc and back: each stage current, the bias nodes and mode lines, the settling time of each change and the output's largest excursion | 26 s |
| bias | deck | each half's I1 at codes 0, 8 and 15 and I2 against the stated law, Vcb and the iref pins | 32 s |

The CPU column holds the command benches' own `cpu_s` at tt, or their range over the corners, from the whole run under Use, with the machine shared by the other runs, the analysis time of the p1db transient from the same run, and for the short decks the user and system time that `time` read around `signoff sim` at tt with the machine otherwise idle, all on the extracted core. The longest command bench is model_low, 858 to 1152 s of CPU a corner in that run.

In low gain every HBT sits at zero current, where the kit's self-heating model can stall. So the benches give b1, b2 and the replica nodes nodesets of 0 V, which serve every operating point since ngspice has no nodeset command. The dlna bench destroys the high-gain vectors before the low-gain analyses, so a failed low-gain .sp leaves nothing to print, and it fails when an operating point fell back to a transient one or a stage carries more than 1 uA in low gain. The bench test `tests/dlna_bench.test` runs it on a stand-in core whose low-gain operating point cannot be found, and checks that it exits non-zero and prints no figure.

The dlna bench also writes `dlna_high_CORNER.s4p` and `dlna_low_CORNER.s4p`, which `make touchstone` copies to `build/touchstone/` for every corner. A second session at the trimmed code writes them, and the bench checks that its band agrees with the trim session's within 0.001 dB, so both sessions simulated one circuit. `tests/test_dlna_touchstone.py` reads all eight back, converts them with scikit-rf's `se2gmm` in their written port order, and checks the bench's figures and group delays. scikit-rf 2.3.0 pairs ports 1 and 2 and ports 3 and 4, so the order inp, outp, inn, outn would pair each input with an output, and the test checks that it gives a different Sdd21.

## Use

You need the sign-off tool `signoff`, which the project does not provide, with ngspice, OpenVAF, KLayout with its Python, Tcl 8.6 with tcltest, Python 3 with numpy, and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, `make` draws the cores and runs every bench of `lna` at the typical corner. `make layout` draws the cores alone into `build/gds/lna_core.gds` and `build/gds/dlna_core.gds`, and `make model` compiles `model/lna.va` and `model/dlna_half.va` into `build/model/`. `make check` compiles the model and draws the cores. It then writes the Touchstone files and runs the tcltest and pytest suites, while beside them it runs `signoff run` on every configuration in `signoff/`: `signoff/lna.toml` (kind models, every row of the specification on the extracted core with its coils, and the model's rows), `signoff/lna_core.toml` (kind analog, DRC, LVS, extraction and the core's own rows) `signoff/dlna.toml` (kind models, every row of the differential version on the extracted `dlna_core` with its coils, leads and returns) and `signoff/dlna_core.toml` (kind analog, DRC, LVS, extraction, the stability of the extracted core with its coils, and the core's own rows). `signoff/dlna.toml` runs beside the other three, which run one after another, and each layout build holds a lock, since the kit's PCells share a file under /tmp. The tests' log and then that of `signoff/dlna.toml` are printed when the rest has finished. CI runs `.ci/run`, which installs numpy, scikit-rf and pytest and then calls `make check`.

You can run one bench at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`, or `signoff/dlna.toml` for the differential version. `make touchstone` writes `build/touchstone/lna_CORNER.s2p` at the trimmed code of each corner, from 0.1 to 40 GHz, with the figures that the lna bench printed beside it, and `build/touchstone/dlna_high_CORNER.s4p` and `dlna_low_CORNER.s4p` at every corner with the dlna bench's figures. `make modetone` repeats the differential mode change with a tone, in about 20 minutes, and `make modelmodetone` the same on the model fitted at tt, in about 6 minutes. `make twotone` adds the transistor two-tone to the model bench at tt. `make plots` remakes both datasheets' plots and the two layout pictures, and `make corners` writes both datasheets' corner tables from the last whole runs of `signoff/lna.toml` and `signoff/dlna.toml`. Neither is part of CI, and both need matplotlib.

The last whole `.ci/run`, in a fresh clone with shared/ beside it and an empty HOME, took 37 min 58 s of wall time and 182 CPU-minutes (user plus system, read by `time`) on 8 cores, over its budgets of 30 minutes and 150 CPU-minutes. The run before it, at the commit before the hold benches and the PTAT iref2, took 23 min 48 s and 120 CPU-minutes. The hold benches add about 76 s of CPU to `signoff/dlna.toml` and 13 s to `signoff/lna.toml`, and the change leaves every circuit at tt as it was, yet benches that it does not touch took longer under the run's load, model_low at tt 1152 s of CPU against 696 s and the p1db transient at tt 1200 s of analysis against 800 s. The short decks, timed alone at tt after the run, took the CPU that they took before. Run at ff_cold beside a copy of the commit before this change, under the same load, the model bench took 538 s of CPU against that copy's 515 s. The cause of the longer run was not found. A later whole `.ci/run`, in the same way at a commit that changed documents only, wrote the same corner tables and ended SIGNOFF PASS on all four configurations, and took 41 min 8 s and 206 CPU-minutes. Its command benches took more CPU than those of the run above with the circuits unchanged, the model bench of `dlna` 423 to 601 s a corner against 355 to 504 s, model_low 966 to 1263 s against 858 to 1152 s, and the model bench of `lna` 136 to 150 s against 115 to 121 s. The figures on this page come from the run above. `make check` runs the tests beside the sign-off, and `signoff/dlna.toml` beside the other three configurations, which run one after another. In that run the spec check of `signoff/dlna.toml` took 1838 s and its three faults 418 s, while `signoff/lna.toml` took 375 s for its spec and 516 s for its faults, and each drawn core about a minute. Its tcltest suites passed 217 tests with one skipped (wiring-2.3, which needs a user other than root), pytest passed 353 with one listed miss (a limiter of order 4 whose own fifth-order products hide the cubic in `tests/test_low_fit.py`), and the sign-off ended SIGNOFF PASS on all four configurations, `signoff/lna.toml`, `signoff/lna_core.toml`, `signoff/dlna_core.toml` and `signoff/dlna.toml`, with both lef checks passing and every planted fault caught. The longest bench is p1db at tt, 1200 s of analysis, then model_low at tt, 1152 s of CPU with its two tones. The model bench took 355 to 504 s a corner, against its budget of about 250 s, most of it the transistors' stepped tone of three 300-period steps. The low-gain stepped tone runs at 16 points a period, which saves little, since ngspice's error control takes 38 to 46 points a period once the idle Q1 conducts. The 1 dB steps were cut from +8 to +15 dBm to +10 to +14 dBm, which cut model_low by 29 % at ff_cold with its P1dB unchanged. The longest bench of `lna` is the model bench, 115 to 121 s of CPU a corner, and its fault reruns it at every corner. Every command bench prints its own CPU time as `cpu_s`, ngspice, OpenVAF and the fit included.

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
| hold | Tcl command | one ngspice session over codes 8, 0 to 15 and 8 again with .sp at the band points, first at 27 C and 1.2 V and then at the corner's temperature and supply; the trim picks the code from the first set, and the bench prints that code's band average at the corner and its distance from the constant |
| model | Tcl command | trims the extracted core, fits the model from .sp, .noise and a stepped 7 GHz tone at that code, then compiles and measures the model: its band average against the transistors', P1dB, IIP3 from two tones, IIP3 minus P1dB, the noise figure of both at 3.1, 6.85 and 10.6 GHz, and its CPU time |

`signoff/lna_core.toml` runs the stability deck on the extracted core, which it instantiates as `lna` with its coils and leads in the same fixture, and two commands that no corner changes.

| Bench | Form | What it prints |
|---|---|---|
| rules | Python command | LU.b's largest distance from N+ outside a well to a substrate tie that carries a contact, and the wide-line spaces under their rule on Metal1, Metal2 to 5 and TopMetal2, measured on the GDS by `layout/rules.py` |
| wiring | Tcl command | the extracted wiring capacitance of each RF net against its estimate |

The lna bench sets each code with `alter` on the trim drivers and never resets, so one mismatch sample is trimmed and measured in one draw. It runs code 8 first and last and fails if the two differ. The noise figure is 1 plus the added noise, referred to the source, over 4 k 290 K 50 ohm, at every corner. The port sources are noiseless, so neither the source's nor the load's own noise enters. The trim procedure (`tcl/coilspan/trim.tcl`) picks the code whose band average, the mean of S21 in dB at 3.1, 6.85 and 10.6 GHz, is nearest its constant of 16.26 dB, the typical mid-code value from the lna bench at tt on the extracted core. When no code lands within 1 dB it raises an error naming the nearest code, and the bench logs it and prints the figures at that code.

You pick the code once, at production test at 27 C and 1.2 V, and it then stays set over -40 to 85 C and 1.14 to 1.26 V. The lna bench picks the code again at each corner, so its trim rows show what the trim can reach. The hold bench (`benches/hold.tcl`, shared with `dlna`) shows what a production trim gives. On each corner's process, passives and HBT it picks the code at 27 C and 1.2 V, holds it at the corner's temperature and supply, and row trim_held holds that band average within 1 dB of the constant. Both conditions run in one ngspice session, since two sessions are not promised one mismatch draw, and the bench checks from the fixture's PTAT reference that the temperature moved between them.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project, and must turn a passing item into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| Le1's 0.115 nH typed as 115 nH in `spice/lna.spice` | `signoff/lna.toml` | row function_tt (-7.6 dB) |
| the substrate tie beside the trim switches left out of the layout | `signoff/lna_core.toml` | row latchup_tie_distance |
| trim2 and trim3 wired to each other's unit groups in the layout | `signoff/lna_core.toml` | LVS |
| Ld2's 3.25 nH typed as 32.5 nH in `spice/lna.spice` | `signoff/lna.toml` | row p1db_model (-22.26 dBm at tt, -22.39 dBm at ff_cold) |
| half p's output coil, 0.4 nH, typed as 4 nH in `spice/dlna.spice` | `signoff/dlna.toml` | row function_tt (12.33 dB at tt, extracted core, in the fault check of the whole run under Use) |
| both stage-two feedback leads, 2.2 pH, typed as 2.2 nH in `spice/dlna.spice` | `signoff/dlna.toml` | row p1db_agreement (-1.07 dB at tt, model against extracted core, in the fault check of the whole run under Use) |
| both stage-two loads, 2.8 nH, typed as 28 nH in `spice/dlna.spice` | `signoff/dlna.toml` | row headroom_q2 (-0.116 V at ss_hot, -0.054 V at ss_cold and -0.030 V at tt, while ff_cold keeps +0.070 V, extracted core, in the fault check of the whole run under Use) |
| half p's bypass taking its gates from the wrong side of the mode inverter in `spice/dlna_core.spice` | `signoff/dlna_core.toml` | LVS, which finds hg and lg unmatched |
| half p's Q2 emitter sheet joined to its substrate strap in the layout | `signoff/dlna_core.toml` | LVS, which finds e2p shorted to gnd |

Every `dlna` row runs on the extracted core, which a slip in the core's schematic does not reach, so the mode-control slip in `spice/dlna_core.spice` is now caught by LVS against the drawn core, and the fault that `signoff/dlna.toml` simulates sits in the top netlist above the core.

With Ld2 ten times too large, the trim still finds a code at every corner, but Q2's collector swings further for the same output, so the amplifier compresses about 6 dB earlier. On the transistors at tt, the model bench's own stepped tone gave -21.80 dBm in a run of the fault's copy outside CI, which the p1db row, judged on the transistors at tt only, would pass.

The differential model fault is aimed at the model's agreement with the transistors, since no slip can move the model's P1dB near its -22 dBm row while the fit stands. The model bench steps the transistors at -24, -14, -12 and -10 dBm, and the fit needs three steps within 2.5 dB of the first gain, so the lowest P1dB that it can fit lies near -16 dBm. With the feedback leads typed in nH, stage two's gain at 7 GHz rises, the trim runs out at code 0 with a band average of 17.38 dB, and the outputs clip near +6 dBm. The gain then falls by 0.33, 0.77 and 1.97 dB over the three upper steps, a sharper knee than a cubic has, so the cubic fitted to them puts P1dB at -12.69 dBm where the transistors' steps cross 1 dB down at -11.62 dBm. The margin past the row is small, 0.07 dB. These figures come from a run of the model bench on the patched copy at tt, on the extracted core, and the fault check of the whole run under Use gave the same -1.07 dB.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `trim_mirror`, `mirror`, `lna_core`, `coil`, `lna`, and the differential `dlna_stage1`, `dlna_stage2`, `dlna_trim_mirror`, `dlna_mirror`, `dlna_bypass`, `dlna_mode`, `dlna_core`, `dlna`, and the model's two halves `dlna_model` |
| `layout/` | the two cores' layout scripts, their shared drawing helpers `draw.py`, the layout pictures' script and the project's own rule script |
| `benches/` | the decks, the lna, hold, model and wiring commands and the p1db post script, and the differential fixture, decks, dlna, model and model_low commands, post scripts and the model's mode-change deck |
| `model/` | the Verilog-A models `lna.va` and `dlna_half.va`, the single-ended fit `fit.py`, the differential fit `dlna_fit.py` with the referral to a half, and the low-gain limiter and cubic fit `low_fit.py` |
| `tcl/coilspan/` | the ngspice runner and reader, the extracted netlist's reader, band average, ripple, noise figure, tone amplitude, compression point, settling time, the two-tone intercept, the trim pick with both trim constants, the four-port reader, the mixed-mode conversion with Rollett K, the group delay at the HRP channel centres, and the command benches' shared lines and table writers |
| `tests/` | tcltest suites, the scikit-rf cross-check and Touchstone read-back, the fit's and the rule script's tests, their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the four configurations, the locked limits and the pending list |
| `doc/` | the two datasheets with their plots, their corner tables and their generators, the design review table, and the design failures met on the way |
