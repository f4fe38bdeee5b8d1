* Low-gain bypass, one half

.subckt dlna_bypass in ma mb out lg hg gnd

* input coupling, 4 pF, 13 ohm at 3.1 GHz
* The output side has no coupling capacitor: out sits at 0 V through Rb and the output switch's channel,
* so the series switch joins it directly and the output coil sees no plate's bottom capacitance.
XCa in a cap_cmim w=51.6u l=51.6u

* series switches, on in low gain
* 40 um at Vgs = vcc is about 15 ohm; a wider switch loads inp and spoils both input matches.
* The output side's switch is 64 um, about 10 ohm, since the output coil tunes out its capacitance at outp.
XSa a ga ma gnd sg13_lv_nmos w=40u l=0.13u ng=4
XSb mb gb out gnd sg13_lv_nmos w=64u l=0.13u ng=8

* shunt switch, on in high gain, grounds m's input end so that the off series switches do not couple
* 10 um, about 60 ohm, is enough against the off series switches' few tens of fF, and loads ma little in low gain.
XSh ma gh gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2

* gate resistors, 9.3 kohm, so that the gates follow the channel's swing
XRga lg ga gnd rppd w=0.5u l=18u
XRgb lg gb gnd rppd w=0.5u l=18u
XRgh hg gh gnd rppd w=0.5u l=18u

* channel held at 0 V through 18 kohm, so that an on switch sees Vgs = vcc
XRa a gnd gnd rppd w=0.5u l=36u
XRm ma gnd gnd rppd w=0.5u l=36u
XRb out gnd gnd rppd w=0.5u l=36u

.ends dlna_bypass
