* RC low-pass for the wrdata reader

V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 5 1k 10meg
let gain_db = db(v(out))
wrdata rc_ac.txt v(out) gain_db
.endc

.end
