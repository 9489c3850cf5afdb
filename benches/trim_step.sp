* lentacal with the trim code stepped from 0 to 31 at 3 us and back at 8 us, supply on
.include ../spice/lentacal_core_est.spice
.include ../spice/lentacal.spice
.param tcorner=27 vcm=0 iref=10u tiref=0 code=0 codealt=31 ton=3u toff=8u
.include env.sp
VSRC SRC 0 dc 0
VSUP SUP 0 dc {vdd}
.tran 5n 13u
.control
set num_threads=1
* the operating points at codes 31 and 0
alterparam code=31
reset
op
let iop31 = -i(vsup)
set iop31s = "$&iop31"
alterparam code=0
reset
op
let iop0 = -i(vsup)
set iop0s = "$&iop0"
run
let idd = -i(vsup)
meas tran i_before avg idd from=2u to=3u
meas tran i_up avg idd from=7u to=8u
meas tran i_back avg idd from=12u to=13u
let up_ratio = i_up/$iop31s
let back_ratio = i_back/$iop0s
let before_ratio = i_before/$iop0s
echo "before_ratio = $&before_ratio"
echo "up_ratio = $&up_ratio"
echo "back_ratio = $&back_ratio"
.endc
