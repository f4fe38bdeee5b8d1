* Stand-in core whose gain follows a known law of code, temperature and supply

.subckt lna_core in out e1 c1 f1 c2 f2 vcc gnd iref1 iref2 trim3 trim2 trim1 trim0

* input termination
Rin in gnd 50

* code from the trim pins, each high at vcc
Bcode code gnd V=8*v(trim3)/v(vcc) + 4*v(trim2)/v(vcc) + 2*v(trim1)/v(vcc) + v(trim0)/v(vcc)
Rcode code gnd 1meg

* gain in dB: 16.76 at code 11, 27 C and 1.2 V, 1 dB a code, -0.01 dB a kelvin, +1 dB a volt
* The coils and leads of lna take some tenths of a dB off the band average, so the offset of
* 0.5 dB keeps code 11 the nearest to 16.26 dB at 27 C and 1.2 V.
Bgain gain gnd V=16.76 + (v(code) - 11) - 0.01*(temper - 27) + (v(vcc) - 1.2)
Rgain gain gnd 1meg
Bout x gnd V=2*v(in)*exp(0.115129254650*v(gain))
Rout x out 50

* reference pin loads
Rref1 iref1 gnd 1k
Rref2 iref2 gnd 1k

.ends lna_core
