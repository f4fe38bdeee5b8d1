* the RF nets of dlna_core with known wiring, half p above its estimates and half n below
.subckt dlna_core inp inn outp outn e1p e1n c1p c1n f1p f1n c2p c2n f2p f2n e2p e2n e2r
+ map mbp man mbn vcc gnd iref1 iref2 trim3 trim2 trim1 trim0 lowgain
X0 inp xbypassp_a cap_cmim w=51.6u l=51.6u
Cw0 inp gnd 16e-15
Cw1 b1p gnd 77e-15
Cw2 e1p gnd 60e-15
Cw3 c1p gnd 66e-15
Cw4 f1p gnd 10e-15
Cw5 b2p gnd 59e-15
Cw6 c2p gnd 48e-15
Cw7 f2p gnd 13e-15
Cw8 outp gnd 29e-15
Cw9 xbypassp_a gnd 20e-15
Cw10 map gnd 16e-15
Cw11 mbp gnd 17e-15
Cw12 xstage2p_co gnd 23e-15
Cw13 inn gnd 14.75e-15
Cw14 b1n gnd 74.5e-15
Cw15 e1n gnd 56.25e-15
Cw16 c1n gnd 61e-15
Cw17 f1n gnd 3.75e-15
Cw18 b2n gnd 51.5e-15
Cw19 c2n gnd 39.25e-15
Cw20 f2n gnd 3e-15
Cw21 outn gnd 17.75e-15
Cw22 xbypassn_a gnd 7.5e-15
Cw23 man gnd 2.25e-15
Cw24 mbn gnd 2e-15
Cw25 xstage2n_co gnd 6.75e-15
.ends dlna_core
