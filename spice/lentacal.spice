* lentacal: the IP's top cell, bias generator and signal core. Hand-written.
* RFIN is the die pad node (DC-blocked inside); OUTP (CG side, in phase with
* RFIN) and OUTN are AC-coupled current outputs into a passive mixer; IREF takes
* 10 uA sourced into the pin; TRIM0..TRIM4 are static CMOS levels (code 14 nominal).
.subckt lentacal VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XBIAS VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG VB_CS VB_BLD VB_CSN lentacal_bias
XCORE RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core
.ends lentacal
