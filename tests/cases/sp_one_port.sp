* S-parameter sweep with a single port, which ngspice refuses

V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in out 50
R2 out 0 50

.control
set num_threads=1
sp dec 10 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp_one_port.txt S_1_1
.endc
.end
