* Stand-in differential core whose low-gain operating point cannot be found

.subckt dlna_core inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain

* passive halves, 6 dB pads
Rsp inp outp 37.5
Rsn inn outn 37.5
Rip inp gnd 150
Rin inn gnd 150
Rop outp gnd 150
Ron outn gnd 150

* bypass line ends, held at 0 V as the core holds them
Rmap map gnd 18k
Rman man gnd 18k

* pin loads
Rref1 iref1 gnd 1k
Rref2 iref2 gnd 1k
Rmode lowgain gnd 100k

* a source with no solution once lowgain rises above 0.6 V
Bfail x gnd V=sqrt(0.6 - v(lowgain))
Rx x gnd 1k

.ends dlna_core
