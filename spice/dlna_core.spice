* Differential LNA core

.include dlna_stage1.spice
.include dlna_stage2.spice
.include dlna_trim_mirror.spice
.include dlna_mirror.spice
.include dlna_bypass.spice
.include dlna_mode.spice

.subckt dlna_core inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain

* half p
Xstage1p inp b1p e1p c1p f1p gnd dlna_stage1
Xstage2p c1p b2p c2p f2p e2p outp hg gnd dlna_stage2
Xbypassp inp map mbp outp lg hg gnd dlna_bypass

* half n
Xstage1n inn b1n e1n c1n f1n gnd dlna_stage1
Xstage2n c1n b2n c2n f2n e2n outn hg gnd dlna_stage2
Xbypassn inn man mbn outn lg hg gnd dlna_bypass

* shared bias and mode
Xtrim iref1 b1p b1n trim3 trim2 trim1 trim0 vcc gnd dlna_trim_mirror
Xmirror iref2 b2p b2n e2r gnd dlna_mirror
Xmode lowgain hg lg iref1 iref2 vcc gnd dlna_mode

* supply decoupling, 20 pF in two banks, one beside each half's coil terminals
* In each bank one plate sits behind 10 ohm, which damps the package's 1 nH against the plates near 1.1 GHz.
* Undamped, that resonance has a Q near 70, and it sits in both the differential and the common-mode loop.
* The kit's rppd is at least 0.5 um long, so the damper is 20 um wide.
XCdp0 vcc gnd cap_cmim w=57.7u l=57.7u
XCdp1 vcc dmpp cap_cmim w=57.7u l=57.7u
XRdp dmpp gnd gnd rppd w=20u l=0.5u
XCdn0 vcc gnd cap_cmim w=57.7u l=57.7u
XCdn1 vcc dmpn cap_cmim w=57.7u l=57.7u
XRdn dmpn gnd gnd rppd w=20u l=0.5u

.ends dlna_core
