coil-span differential gain at code 8
.include spice/dlna.spice
.include benches/dlna_fixture.spice

* 50 ohm ports, 1 and 2 at the inputs, 3 and 4 at the outputs
V1 rfinp xp dc 0 portnum 1 z0 50
V2 rfinn xn dc 0 portnum 2 z0 50
V3 rfoutp 0 dc 0 portnum 3 z0 50
V4 rfoutn 0 dc 0 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write the four-port for the post script, which converts it to mixed mode
sp lin 61 3.1e9 10.6e9
wrdata gain_fourport.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
