* lentacal_core: the signal core (CG stage, CS stage, loads and couplings).
* Hand-written. The leaf cells are the xschem schematics in xschem/; their
* netlists (build/xschem/*.spice) are included by the bench before this file.
* Ports: the CG source X, its drain CGD and the CS drain CSD stay inside.
.subckt lentacal_core RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS
XCG VDD VSS RFIN X CGD VG_CG VB_CS VB_BLD lentacal_cg
XCS VDD VSS X VB_CSN CSD lentacal_cs
XLD VDD VSS CGD CSD OUTP OUTN lentacal_load
.ends lentacal_core
