* lentacal_bias alone: operating point at the deck's code and at codes 0, 14, 31, and start-up
* The supply ramps 0 to {vdd} in {tramp}; IREF (10 uA, 1 Mohm beside it) and the trim pins
* (0 V or the supply, through 1 kohm) ramp with it. Each output drives one unit of the core
* device it biases, its drain held where the core holds that device's drain at tt, so the
* unit's current shows what the core's devices get. Run with the kit's .spiceinit in the
* working directory (its sourcepath finds the model files).
.param vdd=1.2 code=14 tramp=10u
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.tran 10n {tramp+10u}

* The cell (xschem writes its netlist without the .subckt lines).
.subckt lentacal_bias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG VB_CS VB_BLD VB_CSN
.include ../build/xschem/lentacal_bias.spice
.ends lentacal_bias

VSUP VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* ammeter: the bias's own supply current
VIB VDD VDDB 0
GIREF 0 IREF VDD 0 {10u/vdd}
RIREF IREF 0 1meg
ET0 T0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
ET1 T1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
ET2 T2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
ET3 T3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
ET4 T4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
RT0 T0 TRIM0 1k
RT1 T1 TRIM1 1k
RT2 T2 TRIM2 1k
RT3 T3 TRIM3 1k
RT4 T4 TRIM4 1k
XBIAS VDDB 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG VB_CS VB_BLD VB_CSN lentacal_bias

* One M_SRC unit on VB_CS, drain at the core's X (0.38 V).
XUSRC USD VB_CS USS 0 sg13_lv_nmos w=2.5u l=0.5u ng=1
XRSRC USS 0 0 rppd w=0.5u l=3u b=0
VUSD USD 0 0.38
* One M_CSN unit on VB_CSN, drain at the core's CSD (0.40 V).
XUCSN UND VB_CSN 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
VUND UND 0 0.40
* One M_BLD unit on VB_BLD, drain at the core's CGD (0.66 V).
XUBLD UBD VB_BLD UBS VDD sg13_lv_pmos w=2.5u l=0.5u ng=1
XRBLD VDD UBS 0 rppd w=0.5u l=1.4u b=0
VUBD UBD 0 0.66
* The gate of M_CG, 72u/0.13u, loads VG_CG with no DC; it is left out.

.control
set num_threads=1
* --- operating point at the deck's code
op
let code = floor(v(t0)/v(vdd)+0.5) + 2*floor(v(t1)/v(vdd)+0.5) + 4*floor(v(t2)/v(vdd)+0.5) + 8*floor(v(t3)/v(vdd)+0.5) + 16*floor(v(t4)/v(vdd)+0.5)
echo "code = $&code"
* I_core: the constant-gm current; its ratio to tt is what the trim has to take up.
let icore_ua = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
echo "icore_ua = $&icore_ua"
* What one unit of M_SRC carries at X (the CG's current is 24 units); ~57 uA at code 14, tt,
* a little under the VB_CS diode's own ~59 uA (its drain sits at ~0.69 V).
let i_vbcs_ua = -1e6*i(vusd)
echo "i_vbcs_ua = $&i_vbcs_ua"
* One unit of M_CSN and of the bleed M_BLD at their drains (their diodes carry ~49 and ~53 uA).
let i_vbcsn_ua = -1e6*i(vund)
echo "i_vbcsn_ua = $&i_vbcsn_ua"
let i_bld_ua = 1e6*i(vubd)
echo "i_bld_ua = $&i_bld_ua"
* VG_CG sets the CG's source X (1.05 V gives X ~ 0.38 V); its drop from VDD is the replica's
* I R, which follows the CG drain's drop.
let vg_cg = v(vg_cg)
echo "vg_cg = $&vg_cg"
let vdd_minus_vg_cg = v(vdd) - v(vg_cg)
echo "vdd_minus_vg_cg = $&vdd_minus_vg_cg"
* The bias's own supply current (limit 0.4 mA at typical, code 14).
let ibias_ua = 1e6*i(vib)
echo "ibias_ua = $&ibias_ua"
* Start-up residual: what IREF still pushes into the core, in % of I_core (must be < 1 %).
let inj_pct = 100*@n.xbias.xmsu1.nsg13_lv_nmos[ids]/@n.xbias.xmn1.nsg13_lv_nmos[ids]
echo "inj_pct = $&inj_pct"
set iop = "$&i_vbcs_ua"
set icop = "$&icore_ua"
* --- start-up: the supply ramp from 0 V. Without IREF the transient stays in the core's
* zero-current state, which the operating point above does not show; so the run must end
* within 2 % of that point, and that point must be a live one (a dead core carries only
* leakage, far below 5 uA).
run
let rel = -1e6*i(vusd)/$iop
let rel_end = rel[length(rel)-1]
let startup_ok = (abs(rel_end - 1) lt 0.02) and ($icop gt 5)
echo "startup_ok = $&startup_ok"
* time at which the M_SRC unit's current last crosses 98 % of its operating point
meas tran t_on when rel=0.98 cross=last
let t_on_us = 1e6*t_on
echo "t_on_us = $&t_on_us"
* --- the trim law: the VB_CS diode's current at codes 0 and 31 over code 14 (0.65 and 1.425)
alterparam code=14
reset
op
let i14v = @n.xbias.xmdcs.nsg13_lv_nmos[ids]
set i14 = "$&i14v"
alterparam code=0
reset
op
let ratio_c0 = @n.xbias.xmdcs.nsg13_lv_nmos[ids]/$i14
echo "ratio_c0 = $&ratio_c0"
alterparam code=31
reset
op
let ratio_c31 = @n.xbias.xmdcs.nsg13_lv_nmos[ids]/$i14
echo "ratio_c31 = $&ratio_c31"
.endc
.end
