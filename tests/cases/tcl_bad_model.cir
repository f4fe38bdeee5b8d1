* Transistor with a model that does not exist

V1 c 0 dc 1.2
V2 b 0 dc 0.8
Q1 c b 0 nomodel

.control
set num_threads=1
op
.endc

.end
