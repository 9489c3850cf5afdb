* estimated wire loads for runs on the schematic
* the drawn core takes its own from extraction
.subckt lentacal_core RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS
XCG VDD VSS RFIN X CGD VG_CG VB_CS VB_BLD lentacal_cg
XCS VDD VSS X VB_CSN CSD lentacal_cs
XLD VDD VSS CGD CSD OUTP OUTN lentacal_load
* c_in bottom plate, 75 x 75 um of metal5
XCWIN RFIN VSS cparasitic C=50f
* x: c_in top plate, both cs couplings, m_cg sources, m_src drains
XCWX X VSS cparasitic C=60f
* drains and the r1 and c_a plates
XCWD CGD VSS cparasitic C=40f
XCWS CSD VSS cparasitic C=40f
* c_a and c_b bottom plates
XCWA OUTP VSS cparasitic C=25f
XCWB OUTN VSS cparasitic C=25f
.ends lentacal_core
