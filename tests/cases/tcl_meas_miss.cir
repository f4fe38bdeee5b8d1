* RC step whose output never reaches the measured level

V1 in 0 dc 0 pulse(0 1 0 1n 1n 1u 2u)
R1 in out 1k
C1 out 0 1n

.tran 10n 1u
.meas tran t_cross when v(out)=5

.control
set num_threads=1
run
.endc

.end
