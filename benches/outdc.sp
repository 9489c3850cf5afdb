* lentacal output currents at dc into a mixer holding each at 0.6 V
.include ../spice/lentacal_core_est.spice
.include ../spice/lentacal.spice
.param tcorner=27 code=14 vcm=0.6 iref=10u tiref=0 codealt=0 ton=0 toff=0
.include env.sp
VSRC SRC 0 dc 0
VSUP SUP 0 dc {vdd}
.control
set num_threads=1
op
let iout_p_ua = 1e6*abs(i(vmixp))
let iout_n_ua = 1e6*abs(i(vmixn))
echo "iout_p_ua = $&iout_p_ua"
echo "iout_n_ua = $&iout_n_ua"
.endc
