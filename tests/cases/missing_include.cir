* include of a missing file
.include no_such_models.lib
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
quit
.endc
.end
