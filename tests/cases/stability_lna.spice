* Stand-in two-port for the stability deck

* Every branch is an ideal element, so test_sparams.py rebuilds the same Y matrix in scikit-rf.
* The trim table, spice/trim_table.spice, is written by the test for each case. It sets the
* weights wk1, wk2, wd1 and wd2 from the code, flat within a quarter code of each integer.

.subckt coil a b l=1n
L1 a b {l}
.ends coil

.subckt lna rfin rfout vcc gnd iref1 iref2 trim3 trim2 trim1 trim0
.param q=10 rfilter=50 twopi=6.283185307179586
.param fk1=1e9 fk2=10e9 fd1=0.316227766016838e9 fd2=3.16227766016838e9

* decode the trim pins
* Compare each pin with half the supply so that the code is an exact integer and equal table
* rows give the same matrix.
Bcode code gnd V = 8*(v(trim3) > {vdd}/2) + 4*(v(trim2) > {vdd}/2) + 2*(v(trim1) > {vdd}/2) + (v(trim0) > {vdd}/2)
.include trim_table.spice

* port loads and forward transconductance
R1 rfin gnd 500
R2 rfout gnd 50
Gfwd rfout gnd rfin gnd 40m

* reverse transfer through band-pass filters at 1 and 10 GHz
Ek ka gnd rfout gnd 1
Lk1 ka k1l {q*rfilter/(twopi*fk1)}
Ck1 k1l k1 {1/(twopi*fk1*q*rfilter)}
Rk1 k1 gnd {rfilter}
Lk2 ka k2l {q*rfilter/(twopi*fk2)}
Ck2 k2l k2 {1/(twopi*fk2*q*rfilter)}
Rk2 k2 gnd {rfilter}
Brev rfin gnd I = 0.8m*(v(wk1)*v(k1) + v(wk2)*v(k2))

* output shunt through band-pass filters at 0.316 and 3.16 GHz
Ed da gnd rfout gnd 1
Ld1 da d1l {q*rfilter/(twopi*fd1)}
Cd1 d1l d1 {1/(twopi*fd1*q*rfilter)}
Rd1 d1 gnd {rfilter}
Ld2 da d2l {q*rfilter/(twopi*fd2)}
Cd2 d2l d2 {1/(twopi*fd2*q*rfilter)}
Rd2 d2 gnd {rfilter}
Bdel rfout gnd I = 0.1*(v(wd1)*v(d1) + v(wd2)*v(d2))

* stage currents, 2 mA plus 0.5 mA a code and 7.5 mA
XLd1 vcc c1 coil l=2.65n
XLd2 vcc c2 coil l=3.25n
Bi1 c1 gnd I = 2m + 0.5m*v(code)
Ii2 c2 gnd 7.5m

* reference pins
Rref1 iref1 gnd 1k
Rref2 iref2 gnd 1k
.ends lna
