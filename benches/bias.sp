* lentacal_bias alone at code 14, with one unit of each core device on its output
.param code=14 iref=10u

VSUP VDD 0 dc {vdd}
VIB VDD VDDB 0
IIREF 0 IREF dc {iref}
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

* m_src unit, drain at x
XUSRC USD VB_CS USS 0 sg13_lv_nmos w=2.5u l=0.3u ng=1
XRUSRC USS 0 0 rppd w=0.5u l=3u b=0
VUSD USD 0 0.45
* m_csn finger, drain at csd
XUCSN UND VB_CSN 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
VUND UND 0 0.45
* m_bld unit, drain at cgd
XUBLD UBD VB_BLD UBS VDD sg13_lv_pmos w=6u l=0.5u ng=1
XRUBLD VDD UBS 0 rppd w=1u l=2.8u b=0
VUBD UBD 0 {vdd-0.47}

.control
set num_threads=1
op
let icore_ua = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
echo "icore_ua = $&icore_ua"
let i_src_unit_ua = -1e6*i(vusd)
echo "i_src_unit_ua = $&i_src_unit_ua"
let i_csn_finger_ua = -1e6*i(vund)
echo "i_csn_finger_ua = $&i_csn_finger_ua"
let i_bld_unit_ua = 1e6*i(vubd)
echo "i_bld_unit_ua = $&i_bld_unit_ua"
* r1 current in the core, 32 m_src units less 16 bleed units
let i_r1_ua = 32*i_src_unit_ua - 16*i_bld_unit_ua
echo "i_r1_ua = $&i_r1_ua"
let vdd_minus_vb_bld = v(vdd) - v(vb_bld)
echo "vdd_minus_vb_bld = $&vdd_minus_vb_bld"
let vdd_minus_vg_cg = v(vdd) - v(vg_cg)
echo "vdd_minus_vg_cg = $&vdd_minus_vg_cg"
let margin_bsk_v = @n.xbias.xmbsk.nsg13_lv_nmos[vds] - @n.xbias.xmbsk.nsg13_lv_nmos[vdss]
echo "margin_bsk_v = $&margin_bsk_v"
let ibias_ua = 1e6*i(vib)
echo "ibias_ua = $&ibias_ua"
let inj_pct = 100*@n.xbias.xmsu1.nsg13_lv_nmos[ids]/@n.xbias.xmn1.nsg13_lv_nmos[ids]
echo "inj_pct = $&inj_pct"
set icore10 = "$&icore_ua"
set isrc = "$&i_src_unit_ua"

* iref over its range, 5 to 20 uA
alterparam iref=5u
reset
op
let icore5 = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
set icore5s = "$&icore5"
alterparam iref=20u
reset
op
let icore20 = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
let iref_shift_pct = 100*abs(icore20 - $icore5s)/$icore10
echo "iref_shift_pct = $&iref_shift_pct"
let inj20_pct = 100*@n.xbias.xmsu1.nsg13_lv_nmos[ids]/@n.xbias.xmn1.nsg13_lv_nmos[ids]
echo "inj20_pct = $&inj20_pct"

* trim law (12 + code)/26 at codes 0 and 31 against 14
alterparam iref=10u
alterparam code=0
reset
op
let r0 = -1e6*i(vusd)
let ratio_c0 = r0/$isrc
echo "ratio_c0 = $&ratio_c0"
let r1c0 = 32*r0 - 16*1e6*i(vubd)
echo "i_r1_c0_ua = $&r1c0"
alterparam code=31
reset
op
let r31 = -1e6*i(vusd)
let ratio_c31 = r31/$isrc
echo "ratio_c31 = $&ratio_c31"
let r1c31 = 32*r31 - 16*1e6*i(vubd)
echo "i_r1_c31_ua = $&r1c31"
let margin_bsk31_v = @n.xbias.xmbsk.nsg13_lv_nmos[vds] - @n.xbias.xmbsk.nsg13_lv_nmos[vdss]
echo "margin_bsk31_v = $&margin_bsk31_v"
.endc
.end
