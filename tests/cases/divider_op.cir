* 1 V into a 1k/1k divider, v(b) = 0.5 V
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata divider_op.txt v(b)
quit
.endc
.end
