* Stand-in differential core whose gain follows a known law of code, temperature and supply

.subckt dlna_core inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain

* input terminations
Rinp inp gnd 50
Rinn inn gnd 50

* code from the trim pins, each high at vcc
Bcode code gnd V=8*v(trim3)/v(vcc) + 4*v(trim2)/v(vcc) + 2*v(trim1)/v(vcc) + v(trim0)/v(vcc)
Rcode code gnd 1meg

* gain in dB: 17.03 at code 11, 27 C and 1.2 V, 1 dB a code, -0.01 dB a kelvin, +1 dB a volt
* The offset of 0.5 dB over 16.53 dB keeps code 11 the nearest at 27 C and 1.2 V after the coils.
Bgain gain gnd V=17.03 + (v(code) - 11) - 0.01*(temper - 27) + (v(vcc) - 1.2)
Rgain gain gnd 1meg

* antiphase outputs, each half of the differential gain into 50 ohm
Boutp xp gnd V=(v(inp) - v(inn))*exp(0.115129254650*v(gain))
Routp xp outp 50
Boutn xn gnd V=-(v(inp) - v(inn))*exp(0.115129254650*v(gain))
Routn xn outn 50

* bypass line ends and pin loads
Rmap map gnd 18k
Rman man gnd 18k
Rref1 iref1 gnd 1k
Rref2 iref2 gnd 1k
Rmode lowgain gnd 100k

.ends dlna_core
