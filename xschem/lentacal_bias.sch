v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lentacal_bias: constant-gm reference (beta multiplier, K = 4, R_B in rppd, no amplifier), IREF start-up,
5-bit trimmed PMOS output mirrors, and the four bias outputs of the signal core} -1000 -1700 0 0 0.3 0.3 {}
T {I_core ~ 18 uA at tt, 1.2 V, 27 C (R_B sized so the trimmed code sits near 16 at tt). Every output is
I_T = I_out(14) (26 + code)/40, code = sum TRIMn 2^n: at code 14 VB_CS ~59 uA, VB_CSN ~49 uA, VB_BLD ~53 uA,
replica sink (on VB_CS) ~56 uA. Total ~0.29 mA at code 14.
All PMOS mirror devices are fingers of one density (~0.38 uA/um at L = 2u); a leg's current is set by its finger width.
Legs feed only NMOS diodes (one current-defining element per branch). Sizes at tt, 1.2 V, code 14.} -1000 -1620 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1340 0 0 {name=p3 lab=IREF}
C {ipin.sym} -1000 -1310 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -1000 -1280 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -1000 -1250 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -1000 -1220 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -1000 -1190 0 0 {name=p8 lab=TRIM4}
C {opin.sym} -1000 -1160 0 0 {name=p9 lab=VG_CG}
C {opin.sym} -1000 -1130 0 0 {name=p10 lab=VB_CS}
C {opin.sym} -1000 -1100 0 0 {name=p11 lab=VB_BLD}
C {opin.sym} -1000 -1060 0 0 {name=p12 lab=VB_CSN}

T {CONSTANT-GM CORE} -60 -1160 0 0 0.3 0.3 {}
T {MP1: PMOS diode of the core, 12 fingers of 4u/2u at ~18 uA: sets the density (~0.38 uA/um)
every output leg copies. L = 2u: about half the output conductance of L = 1u.} 150 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MP1 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=lmp1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=lmp1g sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 -970 0 1 {name=lmp1d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 -1000 0 1 {name=lmp1b sig_type=std_logic lab=VDD}
T {MP2: 1:1 copy of MP1, feeds the MN3 + MN1 stack.} 150 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MP2 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=lmp2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=lmp2g sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 -770 0 1 {name=lmp2d sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -800 0 1 {name=lmp2b sig_type=std_logic lab=VDD}
T {MN3: level-shift diode, A = VN + Vgs(MN3) ~ 0.69 V. 4 x 8u/1u: wide, so A stays low and
MP2 keeps ~0.3 V of headroom at 1.08 V, ss, -20 C. A biases the MN4 cascode.} 150 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN3 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=lmn3d sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -600 0 0 {name=lmn3g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -570 0 1 {name=lmn3s sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 -600 0 1 {name=lmn3b sig_type=std_logic lab=VSS}
T {MN4: cascode of MN2 (gate A), 2 x 4u/1u: holds MN2's drain at ~0.3 V whatever VDD is.
Over 1.08 to 1.32 V, I_core moves ~4 % with it, ~10 % without it (MN2's drain then follows VDD).} 150 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lmn4d sig_type=std_logic lab=VPB}
C {lab_pin.sym} -20 -400 0 0 {name=lmn4g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -370 0 1 {name=lmn4s sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 -400 0 1 {name=lmn4b sig_type=std_logic lab=VSS}
T {MN1: beta-multiplier unit, 2 fingers of 4u/2u at ~18 uA (moderate inversion, VN ~ 0.39 V).
L = 2u: low Vth for headroom, and gate area against mismatch of the ~0.09 V across R_B.} 150 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=lmn1d sig_type=std_logic lab=VN}
C {lab_pin.sym} -20 -200 0 0 {name=lmn1g sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 -170 0 1 {name=lmn1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=lmn1b sig_type=std_logic lab=VSS}
T {MN2: K = 4, eight fingers of the MN1 finger.} 150 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lmn2d sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 0 0 0 {name=lmn2g sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 30 0 1 {name=lmn2s sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=lmn2b sig_type=std_logic lab=VSS}
T {R_B: rppd 0.5u x 8.9u, ~4.8 kohm: gm(MN1) ~ 1/R_B, I_core ~17.6 uA at tt, which puts the
trimmed code near 16 at tt and keeps >= 4 codes to spare at fast_hot and slow_cold.} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB w=0.5u l=8.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=lrbp sig_type=std_logic lab=NS}
C {lab_pin.sym} 0 230 0 1 {name=lrbm sig_type=std_logic lab=VSS}

T {START-UP} 1040 -1160 0 0 0.3 0.3 {}
T {MSU1: injection diode IREF -> A (1u/1u). While MSU2 cannot take IREF, IREF rises and
MSU1 pushes it into MN3 + MN1, which lifts the core out of its zero-current state.
Running, IREF sits at ~50 mV, MSU1 is off (Vgs = 0, 0.6 V across it): 0.2 nA at tt,
7 nA at ff, 85 C, i.e. < 0.03 % of I_core.} 1250 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1000 0 0 {name=MSU1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=lmsu1d sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1080 -1000 0 0 {name=lmsu1g sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1120 -970 0 1 {name=lmsu1s sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -1000 0 1 {name=lmsu1b sig_type=std_logic lab=VSS}
T {MSU2: shunt, a copy of MN1 on VN: it can sink about I_core, so it takes all of IREF's
10 uA once I_core reaches ~8 uA (0.3 to 0.5 of its value over corners); injection stops.} 1250 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -800 0 0 {name=MSU2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=lmsu2d sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1080 -800 0 0 {name=lmsu2g sig_type=std_logic lab=VN}
C {lab_pin.sym} 1120 -770 0 1 {name=lmsu2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -800 0 1 {name=lmsu2b sig_type=std_logic lab=VSS}

T {TRIM BITS} 1040 -660 0 0 0.3 0.3 {}
T {Per bit n: MINn/MIPn invert TRIMn to TBn; MTNn/MTPn pass VPB to PGn when TRIMn = 1; MPUn ties PGn to VDD
(the bit's legs off) when TRIMn = 0. The switches are in the gate path only: no DC flows in them, so a leg loses
no headroom to its switch. Minimum-size devices (0.5u/0.13u, inverter PMOS 1u/0.13u): they carry only gate charge.} 1040 -620 0 0 0.2 0.2 {}
T {bit 0 (1 finger)} 2450 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=lmin0d sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1080 -500 0 0 {name=lmin0g sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1120 -470 0 1 {name=lmin0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -500 0 1 {name=lmin0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=lmip0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=lmip0g sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1420 -470 0 1 {name=lmip0d sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1420 -500 0 1 {name=lmip0b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=lmtn0d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 -500 0 0 {name=lmtn0g sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1720 -470 0 1 {name=lmtn0s sig_type=std_logic lab=PG0}
C {lab_pin.sym} 1720 -500 0 1 {name=lmtn0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=lmtp0s sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 -500 0 0 {name=lmtp0g sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2020 -470 0 1 {name=lmtp0d sig_type=std_logic lab=PG0}
C {lab_pin.sym} 2020 -500 0 1 {name=lmtp0b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=MPU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=lmpu0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -500 0 0 {name=lmpu0g sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2320 -470 0 1 {name=lmpu0d sig_type=std_logic lab=PG0}
C {lab_pin.sym} 2320 -500 0 1 {name=lmpu0b sig_type=std_logic lab=VDD}
T {bit 1 (2 fingers)} 2450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=lmin1d sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1080 -300 0 0 {name=lmin1g sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1120 -270 0 1 {name=lmin1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=lmin1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=lmip1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=lmip1g sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1420 -270 0 1 {name=lmip1d sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1420 -300 0 1 {name=lmip1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=lmtn1d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 -300 0 0 {name=lmtn1g sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1720 -270 0 1 {name=lmtn1s sig_type=std_logic lab=PG1}
C {lab_pin.sym} 1720 -300 0 1 {name=lmtn1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=lmtp1s sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 -300 0 0 {name=lmtp1g sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2020 -270 0 1 {name=lmtp1d sig_type=std_logic lab=PG1}
C {lab_pin.sym} 2020 -300 0 1 {name=lmtp1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=lmpu1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=lmpu1g sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2320 -270 0 1 {name=lmpu1d sig_type=std_logic lab=PG1}
C {lab_pin.sym} 2320 -300 0 1 {name=lmpu1b sig_type=std_logic lab=VDD}
T {bit 2 (4 fingers)} 2450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=lmin2d sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1080 -100 0 0 {name=lmin2g sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1120 -70 0 1 {name=lmin2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=lmin2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=lmip2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=lmip2g sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1420 -70 0 1 {name=lmip2d sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1420 -100 0 1 {name=lmip2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=lmtn2d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 -100 0 0 {name=lmtn2g sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1720 -70 0 1 {name=lmtn2s sig_type=std_logic lab=PG2}
C {lab_pin.sym} 1720 -100 0 1 {name=lmtn2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=lmtp2s sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 -100 0 0 {name=lmtp2g sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2020 -70 0 1 {name=lmtp2d sig_type=std_logic lab=PG2}
C {lab_pin.sym} 2020 -100 0 1 {name=lmtp2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=lmpu2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -100 0 0 {name=lmpu2g sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2320 -70 0 1 {name=lmpu2d sig_type=std_logic lab=PG2}
C {lab_pin.sym} 2320 -100 0 1 {name=lmpu2b sig_type=std_logic lab=VDD}
T {bit 3 (8 fingers)} 2450 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=lmin3d sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1080 100 0 0 {name=lmin3g sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1120 130 0 1 {name=lmin3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=lmin3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=lmip3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=lmip3g sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1420 130 0 1 {name=lmip3d sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1420 100 0 1 {name=lmip3b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=lmtn3d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 100 0 0 {name=lmtn3g sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1720 130 0 1 {name=lmtn3s sig_type=std_logic lab=PG3}
C {lab_pin.sym} 1720 100 0 1 {name=lmtn3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=lmtp3s sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 100 0 0 {name=lmtp3g sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2020 130 0 1 {name=lmtp3d sig_type=std_logic lab=PG3}
C {lab_pin.sym} 2020 100 0 1 {name=lmtp3b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MPU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=lmpu3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 100 0 0 {name=lmpu3g sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2320 130 0 1 {name=lmpu3d sig_type=std_logic lab=PG3}
C {lab_pin.sym} 2320 100 0 1 {name=lmpu3b sig_type=std_logic lab=VDD}
T {bit 4 (16 fingers)} 2450 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lmin4d sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1080 300 0 0 {name=lmin4g sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1120 330 0 1 {name=lmin4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=lmin4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=lmip4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=lmip4g sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1420 330 0 1 {name=lmip4d sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1420 300 0 1 {name=lmip4b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MTN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=lmtn4d sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 300 0 0 {name=lmtn4g sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1720 330 0 1 {name=lmtn4s sig_type=std_logic lab=PG4}
C {lab_pin.sym} 1720 300 0 1 {name=lmtn4b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MTP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=lmtp4s sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1980 300 0 0 {name=lmtp4g sig_type=std_logic lab=TB4}
C {lab_pin.sym} 2020 330 0 1 {name=lmtp4d sig_type=std_logic lab=PG4}
C {lab_pin.sym} 2020 300 0 1 {name=lmtp4b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MPU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=lmpu4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 300 0 0 {name=lmpu4g sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2320 330 0 1 {name=lmpu4d sig_type=std_logic lab=PG4}
C {lab_pin.sym} 2320 300 0 1 {name=lmpu4b sig_type=std_logic lab=VDD}

T {VB_CS MIRROR} 2940 -1160 0 0 0.3 0.3 {}
T {4u/2u fingers, 1.67 uA each: 26 base fingers + 1, 2, 4, 8, 16 switched,
so 66.7 uA (26 + code)/40. Wide fingers keep |Vdsat| low: at 1.08 V, ss, -20 C the legs
keep >= 0.33 V up to code 31 and the top steps stay within 2 % of the low ones;
at 1.08 V, ss, 85 C, code 31 (0.17 V across them) the top step is ~10 % short.} 3150 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1000 0 0 {name=MCS0 l=2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1030 0 1 {name=lmcs0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -1000 0 0 {name=lmcs0g sig_type=std_logic lab=VPB}
C {lab_pin.sym} 3020 -970 0 1 {name=lmcs0d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 -1000 0 1 {name=lmcs0b sig_type=std_logic lab=VDD}
T {base, 26 fingers} 3150 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -800 0 0 {name=MCS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=lmcs1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -800 0 0 {name=lmcs1g sig_type=std_logic lab=PG0}
C {lab_pin.sym} 3020 -770 0 1 {name=lmcs1d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 -800 0 1 {name=lmcs1b sig_type=std_logic lab=VDD}
T {bit 0} 3150 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MCS2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=lmcs2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -600 0 0 {name=lmcs2g sig_type=std_logic lab=PG1}
C {lab_pin.sym} 3020 -570 0 1 {name=lmcs2d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 -600 0 1 {name=lmcs2b sig_type=std_logic lab=VDD}
T {bit 1} 3150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MCS3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=lmcs3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -400 0 0 {name=lmcs3g sig_type=std_logic lab=PG2}
C {lab_pin.sym} 3020 -370 0 1 {name=lmcs3d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 -400 0 1 {name=lmcs3b sig_type=std_logic lab=VDD}
T {bit 2} 3150 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MCS4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=lmcs4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=lmcs4g sig_type=std_logic lab=PG3}
C {lab_pin.sym} 3020 -170 0 1 {name=lmcs4d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 -200 0 1 {name=lmcs4b sig_type=std_logic lab=VDD}
T {bit 3} 3150 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MCS5 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lmcs5s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=lmcs5g sig_type=std_logic lab=PG4}
C {lab_pin.sym} 3020 30 0 1 {name=lmcs5d sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 0 0 1 {name=lmcs5b sig_type=std_logic lab=VDD}
T {bit 4} 3150 -10 0 0 0.2 0.2 {}
T {MDCS + RDCS: one unit of the core's M_SRC (2.5u/0.5u with rppd 0.5u x 3u);
M_SRC (24 units) and the replica sink mirror this diode. VB_CS ~ 0.69 V.} 3150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MDCS l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=lmdcsd sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 2980 200 0 0 {name=lmdcsg sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 3020 230 0 1 {name=lmdcss sig_type=std_logic lab=DCSS}
C {lab_pin.sym} 3020 200 0 1 {name=lmdcsb sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RDCS w=0.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 1 {name=lrdcsp sig_type=std_logic lab=DCSS}
C {lab_pin.sym} 3000 430 0 1 {name=lrdcsm sig_type=std_logic lab=VSS}

T {VB_CSN MIRROR} 4240 -1160 0 0 0.3 0.3 {}
T {3.26u/2u fingers, 1.375 uA each (same density as MP1): 55 uA (26 + code)/40.
The finger width is set so the leg gives 55.0 uA at code 14 with VB_CSN ~ 0.72 V.} 4450 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -1000 0 0 {name=MCN0 l=2u w=84.76u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -1030 0 1 {name=lmcn0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -1000 0 0 {name=lmcn0g sig_type=std_logic lab=VPB}
C {lab_pin.sym} 4320 -970 0 1 {name=lmcn0d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 -1000 0 1 {name=lmcn0b sig_type=std_logic lab=VDD}
T {base, 26 fingers} 4450 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -800 0 0 {name=MCN1 l=2u w=3.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -830 0 1 {name=lmcn1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -800 0 0 {name=lmcn1g sig_type=std_logic lab=PG0}
C {lab_pin.sym} 4320 -770 0 1 {name=lmcn1d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 -800 0 1 {name=lmcn1b sig_type=std_logic lab=VDD}
T {bit 0} 4450 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -600 0 0 {name=MCN2 l=2u w=6.52u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -630 0 1 {name=lmcn2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -600 0 0 {name=lmcn2g sig_type=std_logic lab=PG1}
C {lab_pin.sym} 4320 -570 0 1 {name=lmcn2d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 -600 0 1 {name=lmcn2b sig_type=std_logic lab=VDD}
T {bit 1} 4450 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -400 0 0 {name=MCN3 l=2u w=13.04u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -430 0 1 {name=lmcn3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -400 0 0 {name=lmcn3g sig_type=std_logic lab=PG2}
C {lab_pin.sym} 4320 -370 0 1 {name=lmcn3d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 -400 0 1 {name=lmcn3b sig_type=std_logic lab=VDD}
T {bit 2} 4450 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -200 0 0 {name=MCN4 l=2u w=26.08u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -230 0 1 {name=lmcn4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -200 0 0 {name=lmcn4g sig_type=std_logic lab=PG3}
C {lab_pin.sym} 4320 -170 0 1 {name=lmcn4d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 -200 0 1 {name=lmcn4b sig_type=std_logic lab=VDD}
T {bit 3} 4450 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MCN5 l=2u w=52.16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=lmcn5s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 0 0 0 {name=lmcn5g sig_type=std_logic lab=PG4}
C {lab_pin.sym} 4320 30 0 1 {name=lmcn5d sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 0 0 1 {name=lmcn5b sig_type=std_logic lab=VDD}
T {bit 4} 4450 -10 0 0 0.2 0.2 {}
T {MDCN: one unit of the core's M_CSN (1u/0.13u). M_CSN's gate is fed through rhigh,
so no DC leaves VB_CSN.} 4450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 200 0 0 {name=MDCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 170 0 1 {name=lmdcnd sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4280 200 0 0 {name=lmdcng sig_type=std_logic lab=VB_CSN}
C {lab_pin.sym} 4320 230 0 1 {name=lmdcns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 200 0 1 {name=lmdcnb sig_type=std_logic lab=VSS}

T {VB_BLD MIRROR} 5540 -1160 0 0 0.3 0.3 {}
T {2u/2u fingers, 0.83 uA each: 33.3 uA (26 + code)/40 into the NMOS diode MBR.} 5750 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -1000 0 0 {name=MBL0 l=2u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -1030 0 1 {name=lmbl0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -1000 0 0 {name=lmbl0g sig_type=std_logic lab=VPB}
C {lab_pin.sym} 5620 -970 0 1 {name=lmbl0d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 -1000 0 1 {name=lmbl0b sig_type=std_logic lab=VDD}
T {base, 26 fingers} 5750 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -800 0 0 {name=MBL1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -830 0 1 {name=lmbl1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -800 0 0 {name=lmbl1g sig_type=std_logic lab=PG0}
C {lab_pin.sym} 5620 -770 0 1 {name=lmbl1d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 -800 0 1 {name=lmbl1b sig_type=std_logic lab=VDD}
T {bit 0} 5750 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MBL2 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 0 1 {name=lmbl2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -600 0 0 {name=lmbl2g sig_type=std_logic lab=PG1}
C {lab_pin.sym} 5620 -570 0 1 {name=lmbl2d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 -600 0 1 {name=lmbl2b sig_type=std_logic lab=VDD}
T {bit 1} 5750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -400 0 0 {name=MBL3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 1 {name=lmbl3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -400 0 0 {name=lmbl3g sig_type=std_logic lab=PG2}
C {lab_pin.sym} 5620 -370 0 1 {name=lmbl3d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 -400 0 1 {name=lmbl3b sig_type=std_logic lab=VDD}
T {bit 2} 5750 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MBL4 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 1 {name=lmbl4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -200 0 0 {name=lmbl4g sig_type=std_logic lab=PG3}
C {lab_pin.sym} 5620 -170 0 1 {name=lmbl4d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 -200 0 1 {name=lmbl4b sig_type=std_logic lab=VDD}
T {bit 3} 5750 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MBL5 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=lmbl5s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=lmbl5g sig_type=std_logic lab=PG4}
C {lab_pin.sym} 5620 30 0 1 {name=lmbl5d sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 0 0 1 {name=lmbl5b sig_type=std_logic lab=VDD}
T {bit 4} 5750 -10 0 0 0.2 0.2 {}
T {MBR: NMOS diode of the bleed sink, 5 fingers of 4u/1u at 33.3 uA (GB ~ 0.33 V).} 5750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MBR l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=lmbrd sig_type=std_logic lab=GB}
C {lab_pin.sym} 5580 200 0 0 {name=lmbrg sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 230 0 1 {name=lmbrs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 200 0 1 {name=lmbrb sig_type=std_logic lab=VSS}
T {MBS: the sink, 9 of MBR's fingers: 60 uA at code 14 from the bleed diode. No degeneration and
low density (~1.7 uA/um), because VB_BLD sits at only ~0.23 V (tt, code 14). Below ~0.2 V it
leaves saturation and the bleed current falls short of (26 + code)/40 at high codes.} 5750 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=MBS l=1u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=lmbsd sig_type=std_logic lab=VB_BLD}
C {lab_pin.sym} 5580 400 0 0 {name=lmbsg sig_type=std_logic lab=GB}
C {lab_pin.sym} 5620 430 0 1 {name=lmbss sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 400 0 1 {name=lmbsb sig_type=std_logic lab=VSS}
T {MDBL + RDBL: one unit of the core's M_BLD (2.5u/0.5u with rppd 0.5u x 1.4u from VDD); VB_BLD.} 5750 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 600 0 0 {name=MDBL l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=lmdbls sig_type=std_logic lab=DBS}
C {lab_pin.sym} 5580 600 0 0 {name=lmdblg sig_type=std_logic lab=VB_BLD}
C {lab_pin.sym} 5620 630 0 1 {name=lmdbld sig_type=std_logic lab=VB_BLD}
C {lab_pin.sym} 5620 600 0 1 {name=lmdblb sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 5600 800 0 0 {name=RDBL w=0.5u l=1.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 770 0 1 {name=lrdblp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5600 830 0 1 {name=lrdblm sig_type=std_logic lab=DBS}

T {VG_CG REPLICA} 6840 -1160 0 0 0.3 0.3 {}
T {RREP: replica of the CG load, rppd 0.5u x 4.4u (~2.4 kohm): VG_CG = VDD - I_rep R_REP = 1.05 V
at tt, 1.2 V, code 14; it moves with VDD as the CG drain does.} 7050 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6900 -1000 0 0 {name=RREP w=0.5u l=4.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 -1030 0 1 {name=lrrepp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6900 -970 0 1 {name=lrrepm sig_type=std_logic lab=VG_CG}
T {MREP: diode-connected replica CG, 2.85u/0.13u at ~63 uA = 22 uA/um, M_CG's density:
its source XR (~0.41 V) sits near the core's X (~0.38 V), so the sink sees about M_SRC's Vds.} 7050 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -800 0 0 {name=MREP l=0.13u w=2.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -830 0 1 {name=lmrepd sig_type=std_logic lab=VG_CG}
C {lab_pin.sym} 6880 -800 0 0 {name=lmrepg sig_type=std_logic lab=VG_CG}
C {lab_pin.sym} 6920 -770 0 1 {name=lmreps sig_type=std_logic lab=XR}
C {lab_pin.sym} 6920 -800 0 1 {name=lmrepb sig_type=std_logic lab=VSS}
T {MRSK + RRSK: the replica sink, one unit of M_SRC's kind on VB_CS (2.5u/0.5u, rppd 0.5u x 3u):
the only current-defining element of this branch; its current follows M_SRC's.} 7050 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -600 0 0 {name=MRSK l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -630 0 1 {name=lmrskd sig_type=std_logic lab=XR}
C {lab_pin.sym} 6880 -600 0 0 {name=lmrskg sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 6920 -570 0 1 {name=lmrsks sig_type=std_logic lab=RSK}
C {lab_pin.sym} 6920 -600 0 1 {name=lmrskb sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6900 -400 0 0 {name=RRSK w=0.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 -430 0 1 {name=lrrskp sig_type=std_logic lab=RSK}
C {lab_pin.sym} 6900 -370 0 1 {name=lrrskm sig_type=std_logic lab=VSS}

T {DECOUPLING} 6840 -250 0 0 0.3 0.3 {}
T {CDG, CDS: 40u x 40u cap_cmim (2.4 pF) from VG_CG and VB_CS to VSS;
CDB: 2.4 pF from VB_BLD to VDD, so the bleed's gate rides on the supply.} 7050 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6900 -100 0 0 {name=CDG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 6900 -130 0 1 {name=lcdgt sig_type=std_logic lab=VG_CG}
C {lab_pin.sym} 6900 -70 0 1 {name=lcdgb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6900 100 0 0 {name=CDS model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 6900 70 0 1 {name=lcdst sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 6900 130 0 1 {name=lcdsb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6900 300 0 0 {name=CDB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 6900 270 0 1 {name=lcdbt sig_type=std_logic lab=VB_BLD}
C {lab_pin.sym} 6900 330 0 1 {name=lcdbb sig_type=std_logic lab=VDD}
