* lentacal outputs at DC: the current each output draws from a mixer biased at 0.6 V
* A passive mixer whose switches conduct DC into a baseband amplifier with a 0.6 V
* common mode holds OUTP and OUTN at 0.6 V through its 150 ohm. The outputs are
* AC-coupled, so each should draw almost nothing, and the same on both sides.
.include ../spice/lentacal_core.spice
.include ../spice/lentacal.spice
* tcorner only sets the source's noise temperature; this deck has no noise analysis.
.param tcorner=27 code=14 vcm=0.6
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
