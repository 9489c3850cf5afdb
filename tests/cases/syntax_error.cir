* resistors with a bad value and with none
v1 a 0 dc 1
r1 a 0 foo
r2 a b
.control
set num_threads=1
op
print v(a)
quit
.endc
.end
