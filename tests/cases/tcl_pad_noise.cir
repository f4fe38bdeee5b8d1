* 3 dB T pad between noiseless 50 ohm ports

V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in mid 8.55
R2 mid out 8.55
R3 mid 0 141.9
V2 out 0 dc 0 portnum 2 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) V1 lin 2 1g 2g
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc

.end
