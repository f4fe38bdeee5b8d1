coil-span datasheet
===================

coil-span is a 3.1 to 10.6 GHz low-noise amplifier hard macro in IHP SG13G2
for an impulse-radio UWB ranging receiver. Two common-emitter npn13G2 stages
are staggered, stage one peaking near 3 GHz and stage two near 8 GHz, so that
their sum is flat. Each stage has shunt resistor-inductor feedback, and a
replica mirror biases each base. Stage one's replica is a 4-bit array, which
gives a production gain trim. You set the code once, at production test at
27 C and 1.2 V, with the Tcl trim procedure, which picks the code whose
band-average S21 is nearest 16.26 dB.
The six coils are lumped models outside the drawn core ``lna_core``.

::

                      +--Cf1--Rf1--f1--Lf1---+             +--Cf2--Rf2--f2--Lf2---+
                      |                      |             |                      |
  rfin--Lb1--in--Cin--b1---------Q1----------c1-----Cc-----b2---------Q2----------c2-----Cout--rfout
                      |           |          |             |           |          |
                     Rb1          e1        Ld1           Rb2         Re2        Ld2
                      |           |          |             |           |          |
                   replica       Le1        vcc         replica       gnd        vcc
                    iref1         |                      iref2
                                 gnd

Unless a section says otherwise, every figure on this page comes from the
extracted core (Magic, capacitance only) with its six coils and the lead
inductances of ``spice/lna.spice``. The model's figures are marked as such.
Wire resistance is not extracted.

Ports
-----

==============  ===============  ======================================================
Pin             Direction        Level and notes
==============  ===============  ======================================================
rfin            input            50 ohm, AC-coupled inside
rfout           output           50 ohm, AC-coupled inside
vcc             supply           1.14 to 1.26 V, 20 pF of decoupling in the core
gnd             ground           0 V, the substrate
iref1           current sink     1.1 mA at 27 C, proportional to absolute temperature
iref2           current sink     0.75 mA, flat over temperature
trim3..trim0    static inputs    0 or vcc, code 15 is the highest current and gain
==============  ===============  ======================================================

The core adds the coil terminals in, e1, c1, f1, c2, f2 and out, which you
connect to Lb1 (0.175 nH), Le1 (0.115 nH), Ld1 (2.65 nH), Lf1 (2.4 nH),
Ld2 (3.25 nH) and Lf2 (1.2 nH) as ``spice/lna.spice`` does. Each coil has a Q
of 10 at 7 GHz.

Operating conditions
--------------------

=====================  ==========================================
Supply                 1.14 to 1.26 V
Temperature            -40 to 85 C
iref1 and iref2 pins   at most 1.0 V
Source and load        50 ohm
Supply power           20.2 mW at 1.2 V and code 15, tt, with the reference currents
=====================  ==========================================

Return gnd to the ground of the RF source and load through no inductance
that the input or output loop shares. Every figure on this page was
simulated with gnd at that ground. A ground inductance shared by the input
and output loops makes the amplifier conditionally unstable.

Results at every corner
-----------------------

The table gives every row of ``signoff/lna.toml`` at each corner, the worst
value where a corner has several (codes, frequencies), and the margin of the
worst value over all columns against its limit. The figures are from the last
whole ``signoff run signoff/lna.toml``, which ended SIGNOFF PASS. The rows
whose name says "model" come from the Verilog-A model, fitted at each corner
from the same extracted core. The corners are tt (1.2 V, 27 C), ss_hot
(1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), with
the kit's worst-case or best-case passives and HBT at the slow and fast
corners. The sample column holds the worst of ten fixed-seed mismatch samples
at tt. ``make corners`` writes this table from the run's ``values.csv``.

The two rows of band-average S21 after trim give the distance with the code
picked at that corner or sample, since the lna bench picks it again there.
The row of the code picked at 27 C and 1.2 V and held at the corner gives
what a production trim leaves.

.. include:: corners.rst

Typical curves
--------------

S21, S11, S22, K and delta from 0.1 to 40 GHz at code 8, tt, with the band
shaded, from ``signoff sim signoff/lna.toml stability --corner tt``. S21 falls
slowly above the band, from 16.1 dB at 11.2 GHz to 9.0 dB at 25 GHz. At
ff_cold it peaks at 17.7 dB near 12.6 GHz and is still 11.5 dB at 25 GHz, so
you need a filter before or after the amplifier to take out what the antenna
passes there. K stays above 1 over the whole range at every corner and code,
at least 1.15 at ff_cold.

.. image:: wideband_tt.png

S11 and S22 from 0.1 to 40 GHz at the trimmed code, tt, on a Smith chart
drawn with scikit-rf from the Touchstone file that the lna bench writes. The
band is drawn heavy, with its ends dotted.

.. image:: smith_tt.png

S-parameters and noise figure in the band at codes 0, 8 and 15, tt, from
``signoff sim signoff/lna.toml lna --corner tt --samples 0``. The noise
figure refers to a 290 K source.

.. image:: sparams_tt.png

Band-average S21, the mean of S21 in dB at 3.1, 6.85 and 10.6 GHz, against
the trim code at tt, from the same run. The codes reach 1.60 dB down and
1.67 dB up from code 8.

.. image:: trim_tt.png

Gain against input power at 7 GHz, and the two-tone intercept at 7 GHz with
10 MHz spacing, at tt, from ``make twotone``. The left plot holds the
extracted transistors' stepped tone (steps of 40 ns, which settle the bias)
and the model's. The right plot holds one two-tone point of each, with the
lines of slope 1 and 3 through it. The transistors' IIP3 is -6.97 dBm and the
model's -6.90 dBm.

.. image:: compression_tt.png

``make plots`` remakes every plot on this page from runs at tt, with
``doc/plots.py``, and draws the layout picture with ``layout/picture.py``.

Trim
----

The trim procedure is ``coilspan::trim::pick`` in ``tcl/coilspan/trim.tcl``.
You measure the band-average S21 at each code you want to consider, pass the
procedure a dict of code to band average, and it returns the code nearest its
constant of 16.26 dB, the typical mid-code value. The lower code wins a tie.
When no code lands within 1 dB it raises an error whose errorcode is
``COILSPAN TRIM NOREACH code distance``, so that a test program can log the
nearest code and reject the part.

::

    lappend auto_path /path/to/coil-span/tcl
    package require coilspan
    set averages [dict create 7 16.02 8 16.19 9 16.37]
    set code [coilspan::trim::pick $averages $coilspan::trim::target_db]

Pick the code once, at production test at 27 C and 1.2 V, and keep it over
-40 to 85 C and 1.14 to 1.26 V. The hold bench picks the code at 27 C and
1.2 V on each corner's process, passives and HBT and holds it at the corner.
In the whole run of the corner table, the held band average lay at most
0.60 dB from the constant (ff_cold), and in runs outside CI at most 0.52 dB
at six crossings of the ranges and 0.64 dB over 30 mismatch samples at tt,
-40 C and 1.26 V, as the README records.

The spread before trim runs from -0.91 dB at ss_hot to +0.83 dB at ff_cold.
With the code picked at that corner, every corner lies within 0.05 dB of the
constant, and 0.12 dB under mismatch.

Model
-----

``model/lna.va`` is a two-port in 50 ohm waves for ngspice, compiled by
OpenVAF. Its gain follows the incident wave at the input, which is the EMF of
a 50 ohm source, through a cubic that holds flat beyond its peak, a low pole
pair with the coupling zeros at DC, and a high pole pair with a zero pair.
The poles and zeros are built from ``ddt`` on internal nodes. The input is a
series R-L-C to ground, and the output is a wave port whose S22 comes from a
series R-L-C. Input-referred noise is white with a part rising as f squared
and one falling as 1/f squared. The model holds no memory beyond its poles.

The model bench of ``signoff/lna.toml`` makes every parameter at each corner.
It trims the extracted core with the trim procedure, takes .sp from 0.1 to
40 GHz and .noise in the band at that code, and steps a 7 GHz tone from
-30 to -14 dBm in 2 dB steps of 40 ns. ``model/fit.py`` fits the ports, the
poles and zeros (a linearised least-squares fit of the whole S21 from 0.3 to
40 GHz), the noise and the cubic's knee from these. The bench then compiles
the model and measures it.

=========================  ============  ============  ============  ============
Model bench figure         tt            ss_hot        ss_cold       ff_cold
=========================  ============  ============  ============  ============
trimmed code               8             12            8             4
band average, transistors  16.26 dB      16.21 dB      16.27 dB      16.21 dB
band average, model        16.26 dB      16.20 dB      16.27 dB      16.20 dB
P1dB, transistors          -16.39 dBm    -16.55 dBm    -16.82 dBm    -15.39 dBm
P1dB, model                -16.45 dBm    -16.59 dBm    -16.83 dBm    -15.18 dBm
IIP3, model                -6.90 dBm     -7.08 dBm     -7.34 dBm     -5.68 dBm
IIP3 minus P1dB, model     9.55 dB       9.51 dB       9.48 dB       9.50 dB
NF at 3.1 GHz, dB          2.64 / 2.67   2.80 / 2.81   2.15 / 2.16   2.37 / 2.48
NF at 6.85 GHz, dB         2.49 / 2.49   2.77 / 2.77   2.10 / 2.10   2.15 / 2.12
NF at 10.6 GHz, dB         2.46 / 2.46   2.91 / 2.90   2.18 / 2.17   1.98 / 2.06
CPU time of the bench      99 s          104 s         108 s         107 s
=========================  ============  ============  ============  ============

Each noise figure is given as transistors / model. The transistors' P1dB here is from the model bench's short stepped tone, in
2 dB steps. The p1db bench's 1 dB steps give -16.48 dBm at tt. The model's
IIP3 minus P1dB stays a little under the 9.64 dB of a pure cubic, mostly
since its two tones at 14 dB under P1dB still compress the fundamentals
slightly. The model's S11 lies within 1.2 dB of the transistors' worst in
the band, and its S22 within 2.1 dB, since one series R-L-C holds each port
only roughly.

The model's IIP3 was held to a transistor two-tone at tt only, by
``make twotone``, where the two agree within 0.07 dB. At ff_cold the
transistors' IIP3 lies below the model's, so the model's IIP3 at the other
corners is not the transistors'.

S21 of the model and of the extracted transistors at tt, from the model
bench. The model follows S21 within 0.14 dB in the band and departs below
1 GHz and above 25 GHz, where its two pole pairs cannot follow the input
network's notch near 1.2 GHz.

.. image:: model_s21_tt.png

To use the model, compile it and load it in ngspice, then give the card the
parameters that the model bench wrote into ``model_parameters.txt`` of its
run folder (``build/signoff/lna.sim.model/spec/model/tt`` after
``signoff sim signoff/lna.toml model --corner tt``).

::

    make model        # writes build/model/lna.osdi

    * in your deck
    .model lna_tt lna_model
    .include model_parameters.txt
    Nlna rfin rfout lna_tt
    .control
    pre_osdi build/model/lna.osdi
    .endc

The model has no supply, bias or trim pins. It stands for the amplifier at
its trimmed code at one corner, in gain, match, noise and P1dB, and for
nothing else.

Layout
------

The core is 290.5 um by 192 um (55,776 um2). The RF path runs left to right
along the bottom edge, with the coil terminals on that edge. Q1's six devices
are turned so that their emitters face the e1 pin on the bottom edge. The
trim mirror's 23 units and 12 dummies sit in common centroid above stage one,
and the four supply decoupling plates fill the top.

.. image:: layout.png

=========  ===========  =====================================================
Pin        Edge         Layer
=========  ===========  =====================================================
in         left         TopMetal2
out        right        TopMetal2
e1         bottom       TopMetal2, along Q1's emitter bus
c1, f1     bottom       TopMetal2
c2, f2     bottom       TopMetal2
vcc        top          TopMetal2
gnd        left         Metal2
iref1      left         Metal2
trim3..0   left         Metal2
iref2      right        Metal3
=========  ===========  =====================================================

Bias law
--------

Q1's current follows I1 = k1 Iref1 60 / (23 - code), and Q2's follows
I2 = k2 10 Iref2. The factors below were measured at tt on the extracted
core. The bias bench holds every corner within 5 % of this law.

======  =========  ========
Code    I1, mA     k1
======  =========  ========
0       2.80       0.981
8       4.21       0.963
15      7.63       0.932
======  =========  ========

I2 is 7.36 mA, so k2 is 0.993. Q1 runs below the nominal law because its
emitter returns through Le1's loss, which the replica does not see, and
because it runs warmer than its replica.

Comparison
----------

The table sets coil-span beside the two-stage 180 nm CMOS UWB LNA with
inductive feedback of Mousavi, Ghasemi and Gholami (International Journal of
Engineering, 2018), whose topology coil-span follows, and the 3 to 10 GHz
SiGe LNA of Ismail and Abidi (IEEE Journal of Solid-State Circuits, 2004).
The other two columns hold the figures that those papers state. The figure of
merit is Equation 9 of the CMOS paper, FOM = S21 (dB) x BW (GHz) /
((F - 1) x P_DC (mW)), with S21 the maximum gain and F the lowest noise
factor. For coil-span these are the in-band maximum of S21 at tt and the
trimmed code (16.41 dB), the lowest in-band noise figure there (2.45 dB),
the 7.5 GHz band, and the specification's power figure at code 15 with the
reference currents (20.2 mW), which is more than the amplifier draws at
code 8.

At the trimmed code, code 8 at tt, the amplifier draws 16.1 mW with its
reference currents: 1.2 V times 11.57 mA at vcc, 1.09 mA at iref1 and
0.74 mA at iref2. That figure comes from the power deck with its trim
drivers set to code 8, run once outside CI on the extracted core at tt, in a
scratch copy of the project. With it, the figure of merit is 10.1 instead of
8.0, above the CMOS paper's 9.2.

==================  ======================  ======================  ======================
Figure              coil-span, extracted    two-stage CMOS          Ismail and Abidi
==================  ======================  ======================  ======================
Process             SG13G2 SiGe BiCMOS      180 nm CMOS             SiGe
Band                3.1 to 10.6 GHz         3.1 to 10.6 GHz         3 to 10 GHz
S21                 15.3 to 17.1 dB,        18.67 +/- 1.38 dB       21 dB peak
                    trimmed, all corners
S11                 at most -10.79 dB       below -10.8 dB          not at hand
Noise figure        at most 2.91 dB,        3.1 to 3.7 dB           2.5 dB
                    2.45 to 2.64 dB at tt
IIP3                -6.97 dBm at 7 GHz      -9.5 dBm at 7 GHz       +1 dBm at 5 GHz
                    (transistors, tt)
Supply and power    1.2 V, 20.2 mW at       1.2 V, 14.6 mW          10 mA, supply not at hand
                    code 15, 16.1 mW at
                    code 8
FOM, Equation 9     8.0 at code 15,         9.2 (the paper          not computable, the
                    10.1 at code 8          prints 10.3)            power is not at hand
==================  ======================  ======================  ======================

Both other designs are simulations or measurements in other processes, read
from their papers, and nothing of them was simulated here. The CMOS paper's
FOM of 9.2 follows from its own table's figures by its Equation 9, while its
table prints 10.3.
