* S-parameter sweep that writes a vector it never made

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 portnum 2 z0 50
R1 in out 50
R2 out 0 50

.control
set num_threads=1
sp dec 10 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp_missing_vector.txt S_1_1 S_3_3
.endc
.end
