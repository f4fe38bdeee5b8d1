* Lossy passive two-port for the scikit-rf cross-check

* 50 ohm ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 portnum 2 z0 50

* series arm, lossy coil
R1 in a 12
L1 a mid 3n

* shunt arm, lossy capacitor
C1 mid 0 1.5p
R2 mid 0 220

* output arm, series coil and shunt capacitor
L2 mid b 1.2n
R3 b out 4.7
C2 out 0 0.6p

.control
set num_threads=1
sp dec 10 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp_passive.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
