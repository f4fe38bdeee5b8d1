* Stage-two mirror

.subckt mirror iref2 b2 gnd

* bias feed to Q2, 1 kohm rppd
XRb2 iref2 b2 gnd rppd w=0.5u l=1.67u

* replica decoupling, 2 pF
XCr iref2 gnd cap_cmim w=36.5u l=36.5u

* replica, 3 units for a ratio of 10, base resistor Rb2 x 10
XRr iref2 gr gnd rppd w=0.5u l=19.19u
XQra iref2 gr era gnd npn13G2 Nx=1
XQrb iref2 gr erb gnd npn13G2 Nx=1
XQrc iref2 gr erc gnd npn13G2 Nx=1

* emitter resistors, 220 ohm, ten times Q2's ballast at the same length so that the ratio holds over process
XRea era gnd gnd rppd w=1u l=0.58u
XReb erb gnd gnd rppd w=1u l=0.58u
XRec erc gnd gnd rppd w=1u l=0.58u

.ends mirror
