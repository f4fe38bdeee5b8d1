* LNA core

.include stage1.spice
.include stage2.spice
.include trim_mirror.spice
.include mirror.spice

.subckt lna_core in out e1 c1 f1 c2 f2 vcc gnd iref1 iref2 trim3 trim2 trim1 trim0

* signal path
Xstage1 in b1 e1 c1 f1 gnd stage1
Xstage2 c1 b2 c2 f2 out gnd stage2

* bias
Xtrim iref1 b1 trim3 trim2 trim1 trim0 vcc gnd trim_mirror
Xmirror iref2 b2 gnd mirror

* supply decoupling, 20 pF in four plates
XCd0 vcc gnd cap_cmim w=57.7u l=57.7u
XCd1 vcc gnd cap_cmim w=57.7u l=57.7u
XCd2 vcc gnd cap_cmim w=57.7u l=57.7u
XCd3 vcc gnd cap_cmim w=57.7u l=57.7u

.ends lna_core
