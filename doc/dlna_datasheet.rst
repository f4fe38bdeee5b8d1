coil-span differential datasheet
================================

``dlna`` is the differential version of coil-span, a 3.1 to 10.6 GHz
low-noise amplifier hard macro in IHP SG13G2 for an impulse-radio UWB
ranging receiver fed by a balun or a differential antenna. Each half is the
single-ended two-stage circuit, resized, with its own coils and an output
coil, and sees 50 ohm of the 100 ohm differential source. One trim mirror
biases both Q1 bases and one stage-two mirror both Q2 bases, so one 4-bit
code trims both halves. You set the code once, at production test at 27 C
and 1.2 V, with the Tcl trim procedure, which picks the code whose
band-average Sdd21 is nearest 16.53 dB.

A switched low-gain mode serves strong nearby transmitters. In low gain both
replica nodes are clamped to ground, so Q1 and Q2 carry no current, output
switches cut the idle amplifier from the outputs, and a passive bypass
carries the signal.

::

             +--Ca--Sa--ma======= bypass line, outside the core =======mb--Sb--+
             |           |                                                     |
             |          Sh                                                     |
  rfinp--Lb1p--inp--Cin--b1p--Q1p--c1p--Cc--b2p--Q2p--c2p--Cout--co--So--outp--Lop--rfoutp
                         |     |              |     |
                         Rb1p  e1p--Le1p--gnd Rb2p  e2p--gnd
                         |                    |
   iref1--shared trim mirror (trim[3:0])     iref2--shared stage-two mirror
                         |                    |
                         Rb1n                 Rb2n  e2n--gnd
                         |     |              |     |
  rfinn--Lb1n--inn--Cin--b1n--Q1n--c1n--Cc--b2n--Q2n--c2n--Cout--co--So--outn--Lon--rfoutn
             |                                                                     |
             +--Ca--Sa--ma======= bypass line, outside the core =======mb--Sb--+

Unless a section says otherwise, every figure on this page comes from the
extracted core ``dlna_core`` (Magic, capacitance only) with its fourteen
coils, the drawn leads, the emitter returns and the bypass lines of
``spice/dlna.spice``. The model's figures are marked as such. Wire
resistance is not extracted.

Ports and modes
---------------

==============  ===============  ======================================================
Pin             Direction        Level and notes
==============  ===============  ======================================================
rfinp, rfinn    input            100 ohm differential, AC-coupled inside
rfoutp, rfoutn  output           100 ohm differential, AC-coupled inside
vcc             supply           1.14 to 1.26 V, 20 pF of decoupling in the core
gnd             ground           0 V, the substrate
iref1           current sink     1.0 mA at 27 C, proportional to absolute temperature
iref2           current sink     0.36 mA at 27 C, proportional to absolute temperature
trim3..trim0    static inputs    0 or vcc, code 15 is the highest current and gain
lowgain         static input     0 for high gain, vcc for low gain
==============  ===============  ======================================================

=======  ================================================  ==========================
lowgain  State                                             Use
=======  ================================================  ==========================
0        amplifier on and trimmed, bypass off              normal reception
vcc      amplifier off, replica nodes clamped, bypass on   strong signals
=======  ================================================  ==========================

Tie e2p, e2n and e2r to one ground point that carries no other current,
since the stage-two mirror's ratio holds only while the three returns meet
there. In low gain the reference pins' current flows into the clamps, and
the low-gain power below counts it.

Operating conditions
--------------------

=========================  ===================================================
Supply                     1.14 to 1.26 V
Temperature                -40 to 85 C
iref1 and iref2 pins       at most 1.0 V in high gain
Source and load            100 ohm differential
Supply power, high gain    21.13 mW at code 15 and 16.14 mW at code 8,
                           1.2 V, tt, with the reference currents
Supply power, low gain     1.66 mW at 1.2 V, tt, most of it the reference
                           currents, and 0.0094 uA at vcc
=========================  ===================================================

The power figures come from the power bench of the whole run named below.

Return gnd to the ground of the RF source and load through no inductance
that the input or output loop shares. Every figure on this page was
simulated with gnd at that ground. A ground inductance shared by the input
and output loops makes the common mode of ``dlna`` unstable.

Results at every corner
-----------------------

The table gives every row of ``signoff/dlna.toml`` at each corner, the worst
value where a corner has several (codes, frequencies, modes), and the margin
of the worst value over all columns against its limit. The figures are from
the whole ``signoff run signoff/dlna.toml`` of the ``.ci/run`` that the
README records under Use, which ended SIGNOFF PASS. The rows whose name says
"model" come from the Verilog-A model, fitted at each corner from the same
extracted core. The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C),
ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), with the kit's
worst-case or best-case passives and HBT at the slow and fast corners. The
sample column holds the worst of the fixed-seed mismatch samples at tt, 40
for mode conversion and 10 for the trim rows. ``make corners`` writes the
table from the run's ``values.csv``.

The two rows of band-average Sdd21 after trim give the distance with the code
picked at that corner or sample, since the dlna bench picks it again there.
The row of the code picked at 27 C and 1.2 V and held at the corner gives
what a production trim leaves.

.. include:: dlna_corners.rst

Mode conversion under mismatch, Scd21 in dB minus Sdd21 in dB, worst in the
band at the trimmed code, was -31.42 dB at worst over the 40 samples at
tt, and -42.26 dB in the median sample. Without mismatch the halves are
drawn alike and mode conversion stays at rounding level.

Typical curves
--------------

Sdd21, Sdd11, Sdd22 and the noise figure in the band at tt, in high gain at
the trimmed code 8 and in low gain, from ``signoff sim signoff/dlna.toml dlna
--corner tt --samples 0``. The noise figure refers to a 290 K, 100 ohm
differential source.

.. image:: dlna_sparams_tt.png

Sdd21, Sdd11 and Sdd22, K and delta from 0.1 to 40 GHz at code 8 and in low
gain, tt, from ``signoff sim signoff/dlna.toml stability --corner tt``. The
lowest K, about 1.05, lies in low gain near 0.1 GHz, where the coupling
capacitors reflect nearly all of the signal.

.. image:: dlna_wideband_tt.png

Sdd11 and Sdd22 of both modes from 0.1 to 40 GHz on a Smith chart, drawn with
scikit-rf from the four-ports that the dlna bench writes. The band is drawn
heavy and its ends are marked.

.. image:: dlna_smith_tt.png

Gain against input power at 7 GHz, and the two-tone intercept at 7 GHz with
10 MHz spacing, in both modes at tt. High gain comes from
``signoff sim signoff/dlna.toml model --corner tt`` and low gain from
``signoff sim signoff/dlna.toml model_low --corner tt``. Each plots the
extracted transistors' stepped tone (steps of 300 periods, which settle the
bias nodes) and the model's. The low-gain plot also holds the transistors'
two tones. The high-gain transistor two-tone is not run by any bench of
``dlna``, so the high-gain intercept in the plot is the model's fitted cubic
alone, and it lies well above the transistors'.

.. image:: dlna_compression_tt.png

The low-gain path compresses where the swing turns the idle Q1's junction
on, so its P1dB and its IIP3 lie about 17 dB apart, where a cubic puts them
9.6 dB apart. The model holds that with a weak cubic for the switches'
intermodulation and a smooth threshold limiter for the compression.

Group delay
-----------

A ranging receiver calibrates the delay of each mode. The dlna bench prints
the group delay of Sdd21 at the centre of each IEEE 802.15.4z HRP channel in
the band, as the derivative of the unwrapped phase over 15.6 MHz either side,
in high gain at the trimmed code and in low gain. Channels 4, 7, 11 and 15
share the centres of channels 2, 5, 9 and 13. The figures are from the dlna
bench at each corner in the same ``.ci/run``, run by ``make touchstone``,
on the extracted core. The model's figures beside them come from the model
and model_low benches of the same run, read from their band sweeps over
125 MHz either side. In ps:

Each cell gives the transistors / the model.

========  =============  =============  =============  =============  =============  =============  =============  =============
Channel   High, tt       High, ss_hot   High, ss_cold  High, ff_cold  Low, tt        Low, ss_hot    Low, ss_cold   Low, ff_cold
========  =============  =============  =============  =============  =============  =============  =============  =============
1         88.9 / 94.9    94.6 / 97.9    92.9 / 96.7    84.0 / 93.3    26.1 / 26.1    26.6 / 26.4    26.5 / 26.2    25.8 / 25.7
2         76.0 / 74.5    81.8 / 78.9    80.2 / 77.7    70.6 / 70.8    25.3 / 25.8    25.8 / 26.3    25.7 / 26.1    24.8 / 25.2
3         67.6 / 64.0    73.3 / 69.3    71.8 / 68.0    62.2 / 59.3    24.6 / 25.8    25.2 / 26.5    25.1 / 26.3    24.0 / 25.1
5         53.4 / 53.4    57.8 / 60.1    56.9 / 58.6    48.7 / 47.0    27.5 / 27.5    29.1 / 28.8    28.5 / 28.5    26.0 / 26.4
6         51.9 / 53.3    56.1 / 59.7    55.3 / 58.4    47.5 / 46.8    30.5 / 28.1    31.9 / 29.5    31.3 / 29.3    29.1 / 26.9
8         50.9 / 53.4    54.9 / 59.2    54.2 / 58.0    46.6 / 47.0    31.4 / 28.7    32.2 / 30.2    31.8 / 30.0    30.6 / 27.5
9         50.2 / 53.5    54.0 / 58.2    53.3 / 57.3    46.0 / 47.5    30.5 / 29.2    31.3 / 30.9    30.9 / 30.6    30.0 / 28.1
10        49.8 / 53.3    53.5 / 56.6    52.8 / 56.1    45.7 / 48.1    29.5 / 29.8    30.4 / 31.4    30.1 / 31.1    28.8 / 28.6
12        49.7 / 52.7    53.2 / 54.5    52.5 / 54.4    45.6 / 48.7    29.0 / 30.2    30.0 / 31.7    29.7 / 31.5    28.0 / 29.1
13        49.7 / 51.6    53.1 / 52.0    52.4 / 52.1    45.7 / 49.0    28.8 / 30.5    29.8 / 31.9    29.5 / 31.7    27.7 / 29.5
14        50.0 / 50.0    53.2 / 49.0    52.5 / 49.4    46.0 / 49.0    28.7 / 30.7    29.8 / 31.9    29.5 / 31.7    27.6 / 29.8
========  =============  =============  =============  =============  =============  =============  =============  =============

The model's delay follows the transistors' within 9.3 ps in
high gain and 3.1 ps in low gain. Its two pole pairs are
fitted to Sdd21's magnitude and phase over the whole sweep, so they hold the
delay less closely than the gain at the band's lower edge.

.. image:: dlna_group_delay_tt.png

Mode change
-----------

The mode row is judged on a tone-free transient of the stage currents, with
the supply ramped over 100 ns and lowgain then driven to vcc and back.
``make modetone`` repeats the change at tt with a -40 dBm 7 GHz tone at the
inputs, on the extracted core, and reads the output tone in windows after
each edge, relative to its final high-gain level. ``make modelmodetone`` does
the same on the model fitted by the model bench at tt. Both were run once,
outside CI, on this circuit.

======================  ==================  ==================  ==================  ==================
Window after the edge   To low gain,        To low gain,        To high gain,       To high gain,
                        transistors         model               transistors         model
======================  ==================  ==================  ==================  ==================
0 to 5 ns               -16.32 dB           -19.31 dB           -29.43 dB           -33.71 dB
5 to 10 ns              -19.45 dB           -19.63 dB           -33.25 dB           -77.12 dB
10 to 20 ns             -19.44 dB           -19.61 dB           -33.47 dB           -98.40 dB
20 to 40 ns             -19.44 dB           -19.61 dB           -17.31 dB           -23.85 dB
40 to 80 ns             -19.44 dB           -19.61 dB           -1.43 dB            -2.61 dB
80 to 160 ns            -19.44 dB           -19.61 dB           -0.03 dB            -0.04 dB
160 to 280 ns           -19.44 dB           -19.61 dB           -0.00 dB            -0.00 dB
======================  ==================  ==================  ==================  ==================

Sdd21 reaches its low-gain value within 5 ns. Going back to high gain, the
bypass opens at once while the amplifier takes about 40 ns to wake, so the
signal is about 33 dB down for the first 20 ns and within 0.1 dB of its final
level from 80 ns. The model follows the wake from 20 ns on. In its first
20 ns it falls to -77 to -98 dB, where the transistors leak at -33 dB through
the waking amplifier, since the model's leak term is not fitted. The
transistors' table took 20 min of wall time on the extracted core.

Trim
----

The trim procedure is ``coilspan::trim::pick`` in ``tcl/coilspan/trim.tcl``,
shared with ``lna``. You measure the band-average Sdd21, the mean of Sdd21 in
dB at 3.1, 6.85 and 10.6 GHz, at each code you want to consider, pass the
procedure a dict of code to band average and the constant
``coilspan::trim::differential_target_db`` (16.53 dB, the typical mid-code
value on the extracted core), and it returns the nearest code. When no code
lands within 1 dB it raises an error naming the nearest code. Trim in high
gain. The low-gain path does not depend on the code.

Pick the code once, at production test at 27 C and 1.2 V, and keep it. iref2
is PTAT, as iref1 is, so that each Q2, which has no emitter ballast, keeps its
gm over temperature, and the held code keeps the band average within 1 dB of
the constant over -40 to 85 C and 1.14 to 1.26 V. The hold bench picks the
code at 27 C and 1.2 V on each corner's process, passives and HBT and holds
it at the corner. In the whole run of the corner table, the held band average
lay at most 0.25 dB from the constant (ss_cold), and in runs outside CI at most
0.45 dB at six crossings of the ranges and 0.46 dB over 30 mismatch samples
at each crossing, as the README records. The trim error in the corner table,
at most 0.13 dB, holds only with the code picked at that corner.

Model
-----

``model/dlna_half.va`` is one half of ``dlna`` for ngspice, compiled by
OpenVAF, and ``spice/dlna_model.spice`` places it twice as
``dlna_model rfinp rfinn rfoutp rfoutn lowgain``, with half n driven in
antiphase, so that the differential and common-mode behaviour both come from
the halves. Each half is a two-port in 50 ohm waves driven by the incident
wave at its input, which is the half's share of the source EMF.

- In high gain the half has the single-ended model's terms: a cubic on the
  EMF that holds flat beyond its peak, a low pole pair with the coupling
  zeros at DC, a high pole pair with a zero pair, input-referred noise, and
  series R-L-C port impedances, now with the output coil.
- In low gain a second path from the same incident wave has its own gain,
  band-edge pole pairs, noise and port impedances, with the switches' weak
  cubic followed by a smooth threshold limiter that adds no cubic term.
- The lowgain pin passes a smoothstep that is exactly 0 below 0.3 V and
  exactly 1 above 0.9 V, so the whole supply range selects one path. The
  bypass weight follows it through a 1 ns lag. The amplifier's gain follows
  a bias state with the bias nodes' time constant and rises steeply from it,
  as a bipolar's gm rises from its base.

Every term is built from ``ddt`` on internal nodes. ``model/dlna_fit.py``
refers every differential figure to a half in one place. Each half sees half
the differential EMF and carries half the differential input-referred noise
density, and its ports see 50 ohm of the 100 ohm reference.

Two command benches fit and judge the model at each corner, each in its own
ngspice sessions. The model bench trims the extracted core, takes a
four-port from 0.1 to 40 GHz and .noise at the trimmed code in both modes,
steps a 7 GHz tone three times around the compression point, and records a
tone-free mode transient. It fits the high-gain path, the low-gain small
signal and the wake, then compiles the model and measures it. The model_low
bench runs the low-gain stepped tone from +4 to +14 dBm, which also gives the
transistors' low-gain P1dB row, with a low-gain four-port, .noise and, at tt,
the transistors' two tones, and fits and measures the low-gain path.

==========================  ================  ================  ================  ================
Model bench figure          tt                ss_hot            ss_cold           ff_cold
==========================  ================  ================  ================  ================
trimmed code                8                 10                8                 7
band average, dB            16.50 / 16.59     16.59 / 16.65     16.50 / 16.56     16.40 / 16.51
P1dB, dBm                   -11.81 / -11.91   -16.08 / -14.78   -13.74 / -13.97   none / -5.75
IIP3, model, dBm            -2.42             -5.26             -4.48             3.75
IIP3 minus P1dB, model      9.49 dB           9.52 dB           9.49 dB           9.50 dB
IM3 slope, model            3.022             3.021             3.021             3.023
NF at 3.1 GHz, dB           3.12 / 3.14       3.38 / 3.39       2.60 / 2.61       2.68 / 2.69
NF at 6.85 GHz, dB          3.03 / 3.04       3.35 / 3.35       2.54 / 2.54       2.57 / 2.57
NF at 10.6 GHz, dB          3.21 / 3.19       3.67 / 3.65       2.78 / 2.76       2.61 / 2.60
Sdd11 worst, dB             -11.63 / -10.54   -11.23 / -10.50   -10.77 / -9.23    -12.56 / -11.83
Sdd22 worst, dB             -14.79 / -13.24   -18.75 / -17.97   -16.91 / -15.38   -12.25 / -10.53
bias state, ns              10.55             10.68             11.58             8.45
CPU of the bench            372 s             355 s             452 s             504 s
==========================  ================  ================  ================  ================

Each pair is given as transistors / model. The transistors' P1dB is printed
where the bench's steps bracket it. At ss_hot the 1 dB point falls between
steps 10 dB apart, so it is read coarsely, and at ff_cold it lies beyond the
last step. The model's P1dB comes from 1 dB steps on the
model. The model's IIP3 lies 9.5 dB above its P1dB, as a cubic's does, and its IM3 rises 3 dB for each dB over a swept two-tone of 15 dB. The model's port impedances are series R-L-C fits over the band, so its Sdd11 and Sdd22 lie up to 2 dB above the transistors'.

The model's high-gain IIP3 is that of the cubic fitted to the stepped tone,
and it lies well above the transistors'. A two-tone on the extracted
transistors gives an IIP3 several dB below the model's at every corner where
it was run, and no bench of ``dlna`` runs it. Do not plan intermodulation
headroom from the model's IIP3.

==========================  ================  ================  ================  ================
model_low figure            tt                ss_hot            ss_cold           ff_cold
==========================  ================  ================  ================  ================
P1dB, dBm                   11.46 / 11.47     10.54 / 10.47     11.98 / 11.96     12.29 / 12.15
IIP3, dBm                   28.59 / 28.98     not run / 28.78   not run / 28.87   not run / 28.83
band average, dB            -3.23 / -3.31     -3.70 / -3.85     -3.28 / -3.44     -2.96 / -3.03
CPU of the bench            1152 s            858 s             873 s             864 s
==========================  ================  ================  ================  ================

Each pair is given as transistors / model. At tt the model's low-gain cubic is solved from the transistors' two tones
of the same session. The other corners run no two-tone and take the typical
IIP3 as a constant, so their model IIP3 is not an independent figure.

To use the model, compile it with ``make model`` (it writes
``build/model/dlna_half.osdi``), and give a card of type ``dlna_half`` named
``dlna_half_fit`` the parameters that the model bench wrote into
``model_parameters.txt`` and ``model_low_parameters.txt`` of its run folder
(``build/signoff/dlna.sim.model/spec/model/tt`` after
``signoff sim signoff/dlna.toml model --corner tt``).

::

    make model

    * in your deck
    .model dlna_half_fit dlna_half
    .include card_lines.txt
    .include spice/dlna_model.spice
    Xlna rfinp rfinn rfoutp rfoutn lowgain dlna_model
    .control
    pre_osdi build/model/dlna_half.osdi
    .endc

The model has no supply, bias or trim pins. It stands for the amplifier at
its trimmed code at one corner, in either mode, in gain, match, noise and
P1dB, where its figures agree with the transistors'.

Touchstone files
----------------

``make touchstone`` writes ``build/touchstone/dlna_high_CORNER.s4p`` at the
trimmed code and ``build/touchstone/dlna_low_CORNER.s4p`` in low gain, at
every corner, from 0.1 to 40 GHz with the band and the group-delay sweep
merged in, and the dlna bench's figures beside each. Ports 1 to 4 are rfinp,
rfinn, rfoutp and rfoutn at 50 ohm. scikit-rf's ``se2gmm`` with ``p=2``
converts them in that order to the mixed-mode matrix.

Layout
------

The core is 340 by 362 um (123,080 um2). Half p is one cell, placed once as
drawn above a 90 um centre band and once mirrored below it, so that the
halves extract alike. Each half runs from its input on the left edge to its
output on the right edge, with its coil terminals and the bypass line's ends
on the outer edge. The shared bias lies on the centre band, the trim replica
in a common-centroid array with dummies. The layout script also writes a LEF
abstract of the core, with each pin on its own metal and every metal layer
obstructed elsewhere.

.. image:: dlna_layout.png

Bias law
--------

Each Q1's current follows I1 = k1 Iref1 40 / (23 - code), and each Q2's
follows I2 = k2 10 Iref2. The factors were measured at tt on the extracted
core, as the mean of the two halves, and the bias bench holds every corner
within 5 % of this law.

======  =========  ========
Code    I1, mA     k1
======  =========  ========
0       1.71       0.983
8       2.58       0.966
15      4.68       0.935
======  =========  ========

k2 is 0.972, so I2 is 3.50 mA. Q1 runs below the nominal law because its
emitter returns through Le1's loss, which the replica does not see.

Comparison
----------

The figure of merit is Equation 9 of the two-stage CMOS paper of Mousavi,
Ghasemi and Gholami (International Journal of Engineering, 2018),
FOM = S21 (dB) x BW (GHz) / ((F - 1) x P_DC (mW)), computed as in the
single-ended datasheet. For ``dlna`` in high gain at code 8, the trimmed code
at tt, S21 is the in-band maximum of Sdd21 (16.70 dB), F the lowest
in-band noise factor (3.03 dB), the band 7.5 GHz, and the power
16.14 mW at 1.2 V with the reference currents, from the dlna and
power benches at tt. The figure of merit is then 7.7, and 5.9 with the
specification's power figure at code 15.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - dlna, extracted
     - lna, extracted
     - two-stage CMOS
     - Ismail and Abidi
   * - Process
     - SG13G2 SiGe BiCMOS
     - SG13G2 SiGe BiCMOS
     - 180 nm CMOS
     - SiGe
   * - Input
     - 100 ohm differential
     - 50 ohm
     - 50 ohm
     - 50 ohm
   * - Band
     - 3.1 to 10.6 GHz
     - 3.1 to 10.6 GHz
     - 3.1 to 10.6 GHz
     - 3 to 10 GHz
   * - S21
     - 15.9 to 17.3 dB, trimmed, all corners
     - 15.3 to 17.1 dB
     - 18.67 +/- 1.38 dB
     - 21 dB peak
   * - Noise figure
     - at most 3.67 dB
     - at most 2.91 dB
     - 3.1 to 3.7 dB
     - 2.5 dB
   * - IIP3
     - -2.4 dBm at 7 GHz, the model's fitted cubic at tt, which lies well
       above the transistors'
     - -6.97 dBm at 7 GHz (transistors, tt)
     - -9.5 dBm at 7 GHz
     - +1 dBm at 5 GHz
   * - Low-gain mode
     - 19.36 dB step at worst, P1dB +11.46 dBm at tt
     - none
     - none
     - none
   * - Power at 1.2 V
     - 16.14 mW at code 8, 21.13 mW at code 15
     - 16.1 mW at code 8, 20.2 mW at code 15
     - 14.6 mW
     - 10 mA, supply not at hand
   * - FOM, Equation 9
     - 7.7 at code 8, 5.9 at code 15
     - 10.1 at code 8, 8.0 at code 15
     - 9.2 (the paper prints 10.3)
     - not computable

The two published designs are simulations or measurements in other
processes, read from their papers, and nothing of them was simulated here.
``dlna`` spends about twice the single-ended power for the same gain, since
each half carries a full signal path, and it gains about 4.5 dB of P1dB for it.
