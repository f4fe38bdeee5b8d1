* Lumped coil

* Q of 10 at 7 GHz, so the series loss is 2 pi 7 GHz L / 10
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*7e9*l/10}
.ends coil
