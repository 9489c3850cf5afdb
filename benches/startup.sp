* lentacal start-up: the supply ramps from 0 to {vdd} in {tramp} at trim code {code}
.include ../spice/lentacal_core_est.spice
.include ../spice/lentacal.spice
.param tcorner=27 vcm=0 iref=10u tiref=0 codealt=0 ton=0 toff=0
.param tramp=10u code=14
.include env.sp
VSRC SRC 0 dc 0
VSUP SUP 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.tran 5n {tramp+8u}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the live operating point that the supply current must settle to
op
let iop_ma = -1e3*i(vsup)
echo "iop_ma = $&iop_ma"
run
let idd = -i(vsup)
wrdata startup_tran.txt v(sup) idd
.endc
