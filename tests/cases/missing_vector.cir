* Divider that writes a vector it does not have

V1 in 0 dc 1
R1 in out 1k
R2 out 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata missing.txt v(nonode)
.endc

.end
