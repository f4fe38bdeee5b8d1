coil-span differential stability over every trim code and both modes
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* 50 ohm ports, 1 and 2 at the inputs, 3 and 4 at the outputs
V1 rfinp xp dc 0 portnum 1 z0 50
V2 rfinn xn dc 0 portnum 2 z0 50
V3 rfoutp 0 dc 0 portnum 3 z0 50
V4 rfoutn 0 dc 0 portnum 4 z0 50

* start the clamped nodes from 0 V, for the low-gain operating point
.nodeset v(xdlna.xcore.b1p)=0 v(xdlna.xcore.b1n)=0 v(xdlna.xcore.b2p)=0 v(xdlna.xcore.b2n)=0 v(iref1)=0 v(iref2)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the supply for the trim drivers' high level
op
let high = v(sup)
set high = "$&high"

* take the stage currents at code 8 from a short transient, since a failed operating point would pass silently
save i(l.xdlna.xld1p.l1) i(l.xdlna.xld1n.l1) i(l.xdlna.xld2p.l1) i(l.xdlna.xld2n.l1)
tran 0.1n 100n
meas tran i1p_a avg i(l.xdlna.xld1p.l1) from=50n to=100n
meas tran i1n_a avg i(l.xdlna.xld1n.l1) from=50n to=100n
meas tran i2p_a avg i(l.xdlna.xld2p.l1) from=50n to=100n
meas tran i2n_a avg i(l.xdlna.xld2n.l1) from=50n to=100n
let i1p = i1p_a*1000
let i1n = i1n_a*1000
let i2p = i2p_a*1000
let i2n = i2n_a*1000
echo "i1p_code8_ma = $&i1p"
echo "i1n_code8_ma = $&i1n"
echo "i2p_code8_ma = $&i2p"
echo "i2n_code8_ma = $&i2n"

* drop the saves, which would leave the later analyses without S vectors
delete all

* write the four-port of every code for the post script
* The files have no extension, since ngspice would read $code.txt as a variable named code.txt.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v3 = floor($code/8)*$high
  let v2 = (floor($code/4) - 2*floor($code/8))*$high
  let v1 = (floor($code/2) - 2*floor($code/4))*$high
  let v0 = ($code - 2*floor($code/2))*$high
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  sp dec 40 0.1e9 40e9
  wrdata stability_code_$code S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  echo "code $code written"
end

* write low gain last
alter vlowgain dc = $high
sp dec 40 0.1e9 40e9
wrdata stability_code_low S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
echo "low gain written"
.endc
.end
