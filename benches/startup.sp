* lentacal start-up: the supply ramps from 0 to {vdd} in {tramp} at trim code {code}
* The operating point comes first: it is the live point that the supply current must
* settle to, and the post script (benches/startup_post.tcl) refuses it below 1 mA, so
* a core that never starts cannot pass by settling to its dead state. IREF ramps with
* the supply (benches/env.sp). settle_us is the time from the supply's 90% point until
* the supply current stays within 2% of the operating point's; the whole window where
* the run's end is not within 2%.
.include ../spice/lentacal_core.spice
.include ../spice/lentacal.spice
* tcorner only sets the source's noise temperature; this deck has no noise analysis.
.param tcorner=27
* The mixer returns its inputs to VSS.
.param vcm=0
.param tramp=10u code=14
.include env.sp
VSRC SRC 0 dc 0
VSUP SUP 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.tran 5n {tramp+8u}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let iop_ma = -1e3*i(vsup)
echo "iop_ma = $&iop_ma"
run
let idd = -i(vsup)
wrdata startup_tran.txt v(sup) idd
.endc
