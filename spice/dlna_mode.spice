* Mode control

.subckt dlna_mode lowgain hg lg iref1 iref2 vcc gnd

* high-gain line, on at lowgain = 0
* 8 and 4 um charge the output switches' gates and the gate resistors' far ends within a few ns.
XPh hg lowgain vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2
XNh hg lowgain gnd gnd sg13_lv_nmos w=4u l=0.13u

* low-gain line, a second inverter
XPl lg hg vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2
XNl lg hg gnd gnd sg13_lv_nmos w=4u l=0.13u

* replica clamps, on in low gain
* Each sinks its reference at under 0.1 V, so b1 and b2 fall through the base resistors and both stages carry no current.
XC1 iref1 lg gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
XC2 iref2 lg gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2

.ends dlna_mode
