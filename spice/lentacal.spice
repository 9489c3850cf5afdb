.subckt lentacal VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XBIAS VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG VB_CS VB_BLD VB_CSN lentacal_bias
XCORE RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core
.ends lentacal
