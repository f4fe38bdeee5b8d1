coil-span datasheet
===================

coil-span amplifies 3.1 to 10.6 GHz with two staggered npn13G2 stages and a
4-bit gain trim. You set the trim code once in production with the Tcl trim
procedure, which picks the code whose band-average S21 is nearest 16.13 dB.
The limits and the worst figures over corners are in the README. This page
gives the typical curves and the bias law.

Every figure here comes from the schematic with estimated wire loads, from
``signoff sim signoff/lna.toml lna --corner tt --samples 0`` and
``signoff sim signoff/lna.toml bias --corner tt``. None comes from an
extracted layout or from the model, which are not built yet.

Operating conditions
--------------------

=====================  ==========================================
Supply                 1.14 to 1.26 V
Temperature            -40 to 85 C
iref1                  1.1 mA at 27 C, proportional to absolute temperature
iref2                  0.75 mA, flat over temperature
Trim pins              0 or vcc, code 15 is the highest gain
Source and load        50 ohm
=====================  ==========================================

Typical curves
--------------

S-parameters and noise figure at codes 0, 8 and 15, tt (1.2 V, 27 C). The
noise figure refers to a 290 K source.

.. image:: sparams_tt.png

Band-average S21 (the mean of S21 in dB at 3.1, 6.85 and 10.6 GHz) against
the trim code at tt. Each step is 0.19 to 0.25 dB, and the codes reach 1.59 dB
down and 1.64 dB up from code 8.

.. image:: trim_tt.png

The plots are made by ``doc/plots.py`` from the lna bench's run folder:
``python3 doc/plots.py build/signoff/lna.sim.lna/spec/lna/tt doc``.

Bias law
--------

Q1's current follows I1 = k1 Iref1 60 / (23 - code), and Q2's follows
I2 = k2 10 Iref2. The factors below were measured at tt. The bias bench holds
every corner within 5 % of this law.

======  =========  ========
Code    I1, mA     k1
======  =========  ========
0       2.80       0.980
8       4.21       0.962
15      7.63       0.932
======  =========  ========

I2 is 7.36 mA, so k2 is 0.993. Q1 runs below the nominal law because its
emitter returns through Le1's loss, which the replica does not see, and
because it runs warmer than its replica. Supply power at code 15 is 20.2 mW at
1.2 V, the reference currents included.
