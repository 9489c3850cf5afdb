.subckt lentacal_core RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS
XCG VDD VSS RFIN X CGD VG_CG VB_CS VB_BLD lentacal_cg
XCS VDD VSS X VB_CSN CSD lentacal_cs
XLD VDD VSS CGD CSD OUTP OUTN lentacal_load
.ends lentacal_core
