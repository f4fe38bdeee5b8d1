coil-span datasheet
===================

coil-span amplifies 3.1 to 10.6 GHz with two staggered npn13G2 stages and a
4-bit gain trim. You set the trim code once in production with the Tcl trim
procedure, which picks the code whose band-average S21 is nearest 16.26 dB.
The limits and the worst figures over corners are in the README. This page
gives the typical curves, the layout and the bias law.

Every figure here comes from the extracted core (Magic, capacitance only)
with its six coils and the lead inductances of ``spice/lna.spice``, from
``signoff sim signoff/lna.toml lna --corner tt --samples 0``,
``signoff sim signoff/lna.toml stability --corner tt`` and
``signoff sim signoff/lna.toml bias --corner tt``. None comes from the model,
which is not built yet.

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
the trim code at tt. The codes reach 1.60 dB down and 1.67 dB up from code 8.

.. image:: trim_tt.png

S21, S11, S22, K and delta from 0.1 to 40 GHz at code 8, tt, with the band
shaded. S21 falls slowly above the band, from 16.1 dB at 11.2 GHz to 9.0 dB
at 25 GHz. At ff_cold it peaks at 17.7 dB near 12.6 GHz, 0.2 dB above its
in-band maximum, and is still 11.5 dB at 25 GHz, so you need a filter before
or after the amplifier to take out what the antenna passes there. K stays
above 1 over the whole range at every corner and code, at least 1.15 at
ff_cold. These above-band figures are from the stability bench's code-8
sweep in the last whole ``signoff run signoff/lna.toml``.

.. image:: wideband_tt.png

The plots are made by ``make plots``, which runs the two benches above and
``doc/plots.py`` on their run folders, and draws the layout picture with
``layout/picture.py``.

Layout
------

The core is 290.5 um by 192 um (55,776 um2). The RF path runs left to right
along the bottom edge, with the coil terminals on that edge. Q1's six devices
are turned so that their emitters face the e1 pin on the bottom edge. The
trim mirror's 23 units and 12 dummies sit in common centroid above stage one,
and the four supply decoupling plates fill the top. Wire resistance is not
extracted, so the figures hold no wire resistance.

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
because it runs warmer than its replica. Supply power at code 15 is 20.2 mW at
1.2 V, the reference currents included.
