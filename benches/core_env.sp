* the deck defines VSRC (node SRC), VSUP (node SUP) and the parameters tcorner,
* vg_cg_drop, vb_cs, vb_bld_drop and vb_csn, the bias pins at the amplifier's
* operating point

* source, bond wire and pad as in env.sp
RS SRC ANT 50 dtemp={16.85-tcorner}
LBOND ANT BW 1n
RBOND BW RFIN 0.77
CPAD RFIN PADQ 100f
RPAD PADQ VSS 32.6

RSUP SUP SUPL 0.5
LSUP SUPL VDD 1n
LGND VSS GNDL 0.2n
RGND GNDL 0 0.1

* bias pins held where the bias generator puts them; vg_cg and vb_bld follow vdd
VBG VDD VG_CG {vg_cg_drop}
VBC VB_CS VSS {vb_cs}
VBB VDD VB_BLD {vb_bld_drop}
VBN VB_CSN VSS {vb_csn}

XDUT RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core

* mixer input per side
RMIXP OUTP VSS 150 noisy=0
CMIXP OUTP VSS 100f
RMIXN OUTN VSS 150 noisy=0
CMIXN OUTN VSS 100f
