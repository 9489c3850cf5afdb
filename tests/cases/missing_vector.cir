* wrdata of a missing vector, after which ngspice still exits 0
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
wrdata missing_vector.txt v(zz)
quit
.endc
.end
