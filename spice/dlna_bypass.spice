* Low-gain bypass, one half

.subckt dlna_bypass in out lg hg gnd

* coupling, 4 pF on each side, 13 ohm at 3.1 GHz
XCa in a cap_cmim w=51.6u l=51.6u
XCb b out cap_cmim w=51.6u l=51.6u

* series switches, on in low gain
* 40 um at Vgs = vcc is about 15 ohm; wider switches load inp and outp and spoil both matches in both
* modes. The output side's switch is 32 um, since outp has no coil to tune out its capacitance.
XSa a ga m gnd sg13_lv_nmos w=40u l=0.13u ng=4
XSb m gb b gnd sg13_lv_nmos w=32u l=0.13u ng=4

* shunt switch, on in high gain, grounds the middle so that the off series switches do not couple
* 10 um, about 60 ohm, is enough against the off series switches' few tens of fF, and loads m little in low gain.
XSh m gh gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2

* gate resistors, 9.3 kohm, so that the gates follow the channel's swing
XRga lg ga gnd rppd w=0.5u l=18u
XRgb lg gb gnd rppd w=0.5u l=18u
XRgh hg gh gnd rppd w=0.5u l=18u

* channel held at 0 V through 18 kohm, so that an on switch sees Vgs = vcc
XRa a gnd gnd rppd w=0.5u l=36u
XRm m gnd gnd rppd w=0.5u l=36u
XRb b gnd gnd rppd w=0.5u l=36u

* wire loads, estimated for a bypass drawn beside the in and out pins
XWa a gnd cparasitic c=10f
XWm m gnd cparasitic c=10f
XWb b gnd cparasitic c=10f

.ends dlna_bypass
