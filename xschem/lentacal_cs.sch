v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lentacal_cs: AC-coupled complementary inverter, the noise-cancelling CS transconductor} -100 -300 0 0 0.3 0.3 {}
T {Sizes at code 14, tt, 1.2 V. Its gate and Miller capacitance load RFIN, so its width is set by the
capacitance line (about 170 fF with Miller), not by the published 3/Rs; gm_CS ~26 mS (n + p).} -100 -270 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=X}
C {ipin.sym} -100 -140 0 0 {name=p4 lab=VB_CSN}
C {opin.sym} -100 -120 0 0 {name=p5 lab=CSD}
T {C_CN, C_CP: 1.5 pF each, >= 15x the gate they drive, so the coupling divider loses < 0.5 dB.
Top plate on X, bottom plate on the gate.} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CCN model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=GN}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCP model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=GP}
T {Bottom plates and gate wires, estimated 8 fF a gate.} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CWGN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=GN}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CWGP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=GP}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {R_BN: rhigh ~22 kohm from the VB_CSN diode: the mirror sets the current. Against ~1.5 pF its noise
reads as well under 1 ohm at the input.} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=RBN w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 500 30 0 1 {name=l10 sig_type=std_logic lab=GN}
T {R_FP: rhigh ~22 kohm from CSD: the PMOS is diode-connected at DC and carries the NMOS current.} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RFP w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 sig_type=std_logic lab=CSD}
C {lab_pin.sym} 600 30 0 1 {name=l12 sig_type=std_logic lab=GP}
T {M_CSN: 40 units of the VB_CSN diode (1u/0.13u), ~2.2 mA at ~55 uA/um: gm ~15 mS, the NMOS-heavy
half at high density (fT above 20 GHz), 2 um fingers.} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCSN l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=CSD}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M_CSP: 40 um, carries the NMOS current and adds ~10 mS; its Vsg sets CSD ~0.39 V, which is
M_CSN's Vds (the headroom to watch at slow_cold).} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MCSP l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=CSD}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Wire load on CSD, estimated 15 fF.} 1040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWD model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=CSD}
C {lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
