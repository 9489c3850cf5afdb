* lentacal start-up with iref arriving {tlate} after the supply reaches 90%
.include ../spice/lentacal_core_est.spice
.include ../spice/lentacal.spice
.param tcorner=27 vcm=0 iref=10u codealt=0 ton=0 toff=0
.param tramp=10u code=14 tlate=2u late=0
.param tiref={late*(0.9*tramp+tlate)}
.include env.sp
VSRC SRC 0 dc 0
VSUP SUP 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.tran 5n {tramp+tlate+8u}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let iop_ma = -1e3*i(vsup)
echo "iop_ma = $&iop_ma"
* the op above has iref on, and the ramp then runs without it until tiref
alterparam late=1
reset
run
let idd = -i(vsup)
wrdata startup_tran.txt v(sup) idd
.endc
