* lentacal_core alone: input capacitance at RFIN, 2.44 GHz, with the die pad

* supply and vss downbonds as in benches/env.sp: rfin is read against the board's ground, as the rf bench reads it
VSUP SUP 0 {vdd}
RSUP SUP SUPL 0.5
LSUP SUPL VDD 1n
LGND VSS GNDL 0.2n
RGND GNDL 0 0.1

* 50 ohm source, bond wire, ammeter, die pad
VSRC SRC 0 dc 0 ac 1
RS SRC ANT 50
LBOND ANT BW 1n
RBOND BW BWI 0.77
VIN BWI RFIN 0
CPAD RFIN PADQ 100f
RPAD PADQ VSS 32.6

* bias at the generator's outputs in the rf bench at code 14, tt, through 10 kohm with 10 pF
* vg_cg and vb_bld are set from vdd, as the replica and the bleed diode hold them
VBG VDD BG 0.052
VBC BC VSS 0.607
VBB VDD BB 0.777
VBN BN VSS 0.647
RBG BG VG_CG 10k
RBC BC VB_CS 10k
RBB BB VB_BLD 10k
RBN BN VB_CSN 10k
CBG VG_CG VSS 10p
CBC VB_CS VSS 10p
CBB VB_BLD VDD 10p
CBN VB_CSN VSS 10p

XDUT RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core

* mixer load
RMIXP OUTP VSS 150
CMIXP OUTP VSS 100f
RMIXN OUTN VSS 150
CMIXN OUTN VSS 100f

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let yin = i(vin)/v(rfin)
let c_rfin = 1e15*imag(yin)/(2*pi*2.44e9)
echo "c_rfin_ff = $&c_rfin"
.endc
.end
