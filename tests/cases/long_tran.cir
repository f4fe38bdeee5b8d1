* RC driven at 1 GHz for 10 us, far longer than the test limit

V1 in 0 sin(0 1 1g)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
tran 1p 10u
.endc

.end
