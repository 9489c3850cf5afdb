v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lentacal_cg: on-die DC block, common-gate input device, its degenerated NMOS current source and the PMOS bleed} -100 -300 0 0 0.3 0.3 {}
T {Sizes at code 14, tt, 1.2 V; currents scale with (26 + code)/40 through the bias mirrors.} -100 -270 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=RFIN}
C {iopin.sym} -100 -140 0 0 {name=p4 lab=X}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=CGD}
C {ipin.sym} -100 -100 0 0 {name=p6 lab=VG_CG}
C {ipin.sym} -100 -80 0 0 {name=p7 lab=VB_CS}
C {ipin.sym} -100 -60 0 0 {name=p8 lab=VB_BLD}
T {C_IN: 15 pF DC block (-j4.3 ohm at 2.44 GHz), so a DC-grounded antenna does not pull X down.
Top plate (first pin) on X, bottom plate (Metal5) on the pad side.} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CIN model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=RFIN}
T {C_IN bottom plate to substrate, estimated: 100 x 100 um of Metal5 with fringe, 65 fF.} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CWIN model=cparasitic C=65f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Wire load on X (C_IN, M_CG source, M_SRC drain, the two CS coupling caps), estimated 30 fF.} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CWX model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {M_CG: 1/gm sets the match. 72 um in 2 um fingers at ~22 uA/um (~1.6 mA): gm + gmb ~17 mS,
the upper root of Re(Zin) = 47 to 50 ohm against ~520 fF at RFIN. L = 0.13 um for fT.} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCG l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=CGD}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VG_CG}
C {lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M_SRC: 24 units of the VB_CS diode (2.5u/0.5u), 1.6 mA. L = 0.5 um and an rppd degeneration
(~70 ohm, ~0.11 V) cut its noise current to ~0.2 of F while X stays near 0.38 V.} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MSRC l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=SRCS}
C {lab_pin.sym} 720 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RSRC w=12u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l15 sig_type=std_logic lab=SRCS}
C {lab_pin.sym} 900 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M_BLD: PMOS bleed, 20 units of the VB_BLD diode (2.5u/0.5u), ~1.0 mA (~60% of I_CG), so R1
carries only the rest and the R1 drop stays near 0.5 V; rppd degeneration (~50 ohm) lowers its noise.} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MBLD l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l17 sig_type=std_logic lab=CGD}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=VB_BLD}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 sig_type=std_logic lab=BLDS}
C {lab_pin.sym} 1120 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RBLD w=10u l=1.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l22 sig_type=std_logic lab=BLDS}
T {Wire load on CGD (M_CG drain, M_BLD drain, R1, C_A), estimated 15 fF.} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CWD model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l23 sig_type=std_logic lab=CGD}
C {lab_pin.sym} 1400 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
