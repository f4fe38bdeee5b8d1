* Differential stage-two mirror

.subckt dlna_mirror iref2 b2p b2n e2 gnd

* bias feeds to Q2p and Q2n, 1 kohm rppd each
XRb2p iref2 b2p gnd rppd w=0.5u l=1.67u
XRb2n iref2 b2n gnd rppd w=0.5u l=1.67u

* replica decoupling, 2 pF
XCr iref2 gnd cap_cmim w=36.5u l=36.5u

* replica, 2 units for a ratio of 10 to each Q2, base resistor Rb2 x 10
* Its emitters leave on e2, which meets both Q2s' emitter returns outside the core.
* iref2 is PTAT, so that each unballasted Q2 keeps its gm, and the gain at a trim code picked at
* 27 C, over temperature.
XRr iref2 gr gnd rppd w=0.5u l=19.19u
XQra iref2 gr e2 gnd npn13G2 Nx=1
XQrb iref2 gr e2 gnd npn13G2 Nx=1

.ends dlna_mirror
