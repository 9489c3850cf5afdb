v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=IREF}
C {ipin.sym} 960 -160 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} 960 180 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 960 520 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 960 860 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} 960 1200 0 0 {name=p8 lab=TRIM4}
C {opin.sym} 5160 60 0 0 {name=p9 lab=VG_CG}
C {opin.sym} 3620 80 0 0 {name=p10 lab=VB_CS}
C {opin.sym} 4340 150 0 0 {name=p11 lab=VB_BLD}
C {opin.sym} 3620 680 0 0 {name=p12 lab=VB_CSN}
T {constant-gm core of M_CG's devices, K = 16, and start-up} -560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=MP2 l=2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 l=2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 0 280 -30 {}
N 520 0 520 -30 {}
N 280 -80 520 -80 {}
N 280 -30 280 -80 {}
N 520 -30 520 -80 {}
C {lab_pin.sym} 280 -80 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 320 0 440 0 {}
N 440 0 480 0 {}
C {lab_wire.sym} 360 0 0 0 {name=l2 sig_type=std_logic lab=VPB}
N 520 30 520 50 {}
N 520 50 440 50 {}
N 440 50 440 0 {}
T {~36 uA, 1:1 copy of MP1} 40 -70 0 0 0.2 0.2 {}
T {~36 uA, 24 x 4u/2u, sets the
density every mirror leg copies} 620 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=MN3 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=MN4 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 280 30 280 80 {}
N 280 80 280 110 {}
N 240 140 240 80 {}
N 240 80 280 80 {}
N 280 80 400 80 {}
N 400 80 400 140 {}
N 400 140 480 140 {}
C {lab_wire.sym} 240 80 0 0 {name=l5 sig_type=std_logic lab=VN}
N 520 50 520 110 {}
T {~36 uA, 8 x 8u/1u, weak inversion
holds MN1's drain ~0.3 V, near M_CG's vds} 20 100 0 0 0.2 0.2 {}
T {~36 uA, cascode of MN2, twice MN3
so MN2 keeps ~30 mV out of triode
at ff, 1.08 V, 85 C} 620 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MN2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 260 280 290 {}
C {lab_pin.sym} 520 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 280 170 280 200 {}
N 280 200 280 230 {}
C {lab_wire.sym} 280 200 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 260 0 0 {name=l7a sig_type=std_logic lab=VN}
C {lab_pin.sym} 480 260 0 0 {name=l7b sig_type=std_logic lab=VN}
N 520 170 520 230 {}
C {lab_wire.sym} 520 230 0 0 {name=l8 sig_type=std_logic lab=NC}
N 280 290 280 320 {}
C {lab_pin.sym} 280 320 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {~36 uA, one 2u/0.13u finger of M_CG's
at ~18 uA/um as M_CG: the loop holds its
gm ~ 1/RB, so I_core follows M_CG's gm} -40 300 0 0 0.2 0.2 {}
T {~36 uA, K = 16, sixteen fingers of MN1
~0.15 V across RB against the offset
of 0.13 um devices} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 350 0 0 {name=RB w=0.5u l=7.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 520 290 520 320 {}
C {lab_wire.sym} 520 320 0 0 {name=l10 sig_type=std_logic lab=NS}
C {lab_pin.sym} 520 380 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {~4.1 kohm, gm(MN1) ~ 1/RB
sets I_core ~36 uA} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MSU1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 260 0 1 {name=MSU2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -420 260 -420 290 {}
N -560 -20 -420 -20 {}
N -420 -20 -220 -20 {}
N -220 -20 -180 -20 {}
N -180 -20 -180 10 {}
N -220 -20 -220 40 {}
N -420 -20 -420 230 {}
N -180 70 -180 80 {}
N -180 80 240 80 {}
N -380 260 240 260 {}
N -420 290 -420 320 {}
C {lab_pin.sym} -420 320 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {off once the core runs
injects IREF into VN at start-up} -110 0 0 0 0.2 0.2 {}
T {8u/0.13u, four times MN1, shunts
all of IREF (up to 20 uA) so it
moves no operating point} -600 350 0 0 0.2 0.2 {}
T {trim switches, gate path only, no dc
minimum size, they carry only gate charge} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 1 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=MPU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -60 1140 -90 {}
N 1140 60 1140 90 {}
N 1640 0 1640 -30 {}
C {lab_pin.sym} 1320 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 960 -160 1100 -160 {}
N 1100 -160 1560 -160 {}
N 1560 -160 1560 0 {}
N 1100 -160 1100 -60 {}
N 1100 -60 1100 60 {}
N 1520 0 1560 0 {}
N 1560 0 1600 0 {}
N 1140 -90 1140 -120 {}
C {lab_pin.sym} 1140 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 1140 90 1140 110 {}
C {lab_pin.sym} 1140 110 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1140 -30 1140 0 {}
N 1140 0 1140 30 {}
N 1140 0 1200 0 {}
N 1200 0 1280 0 {}
C {lab_wire.sym} 1200 0 0 0 {name=l18 sig_type=std_logic lab=TB0}
N 1320 -30 1320 -60 {}
N 1320 -60 1400 -60 {}
N 1400 -60 1480 -60 {}
N 1480 -60 1480 -30 {}
N 1400 -60 1400 -90 {}
C {lab_pin.sym} 1400 -90 0 1 {name=l19 sig_type=std_logic lab=VPB}
N 1320 30 1320 60 {}
N 1320 60 1480 60 {}
N 1480 60 1640 60 {}
N 1640 60 1760 60 {}
N 1480 30 1480 60 {}
N 1640 30 1640 60 {}
N 1640 -30 1640 -60 {}
C {lab_pin.sym} 1640 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 60 0 1 {name=l21 sig_type=std_logic lab=PG0}
T {bit 0, 1 unit} 1680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 280 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 340 0 0 {name=MTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 1 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 340 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 280 1140 250 {}
N 1140 400 1140 430 {}
N 1640 340 1640 310 {}
C {lab_pin.sym} 1320 340 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 340 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 960 180 1100 180 {}
N 1100 180 1560 180 {}
N 1560 180 1560 340 {}
N 1100 180 1100 280 {}
N 1100 280 1100 400 {}
N 1520 340 1560 340 {}
N 1560 340 1600 340 {}
N 1140 250 1140 220 {}
C {lab_pin.sym} 1140 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 1140 430 1140 450 {}
C {lab_pin.sym} 1140 450 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1140 310 1140 340 {}
N 1140 340 1140 370 {}
N 1140 340 1200 340 {}
N 1200 340 1280 340 {}
C {lab_wire.sym} 1200 340 0 0 {name=l26 sig_type=std_logic lab=TB1}
N 1320 310 1320 280 {}
N 1320 280 1400 280 {}
N 1400 280 1480 280 {}
N 1480 280 1480 310 {}
N 1400 280 1400 250 {}
C {lab_pin.sym} 1400 250 0 1 {name=l27 sig_type=std_logic lab=VPB}
N 1320 370 1320 400 {}
N 1320 400 1480 400 {}
N 1480 400 1640 400 {}
N 1640 400 1760 400 {}
N 1480 370 1480 400 {}
N 1640 370 1640 400 {}
N 1640 310 1640 280 {}
C {lab_pin.sym} 1640 280 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 400 0 1 {name=l29 sig_type=std_logic lab=PG1}
T {bit 1, 2 units} 1680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 740 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 680 0 0 {name=MTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 680 0 1 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 680 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 620 1140 590 {}
N 1140 740 1140 770 {}
N 1640 680 1640 650 {}
C {lab_pin.sym} 1320 680 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 680 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 960 520 1100 520 {}
N 1100 520 1560 520 {}
N 1560 520 1560 680 {}
N 1100 520 1100 620 {}
N 1100 620 1100 740 {}
N 1520 680 1560 680 {}
N 1560 680 1600 680 {}
N 1140 590 1140 560 {}
C {lab_pin.sym} 1140 560 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 1140 770 1140 790 {}
C {lab_pin.sym} 1140 790 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1140 650 1140 680 {}
N 1140 680 1140 710 {}
N 1140 680 1200 680 {}
N 1200 680 1280 680 {}
C {lab_wire.sym} 1200 680 0 0 {name=l34 sig_type=std_logic lab=TB2}
N 1320 650 1320 620 {}
N 1320 620 1400 620 {}
N 1400 620 1480 620 {}
N 1480 620 1480 650 {}
N 1400 620 1400 590 {}
C {lab_pin.sym} 1400 590 0 1 {name=l35 sig_type=std_logic lab=VPB}
N 1320 710 1320 740 {}
N 1320 740 1480 740 {}
N 1480 740 1640 740 {}
N 1640 740 1760 740 {}
N 1480 710 1480 740 {}
N 1640 710 1640 740 {}
N 1640 650 1640 620 {}
C {lab_pin.sym} 1640 620 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 740 0 1 {name=l37 sig_type=std_logic lab=PG2}
T {bit 2, 4 units} 1680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 960 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1080 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1020 0 0 {name=MTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 1 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1020 0 0 {name=MPU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 960 1140 930 {}
N 1140 1080 1140 1110 {}
N 1640 1020 1640 990 {}
C {lab_pin.sym} 1320 1020 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1020 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 960 860 1100 860 {}
N 1100 860 1560 860 {}
N 1560 860 1560 1020 {}
N 1100 860 1100 960 {}
N 1100 960 1100 1080 {}
N 1520 1020 1560 1020 {}
N 1560 1020 1600 1020 {}
N 1140 930 1140 900 {}
C {lab_pin.sym} 1140 900 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 1140 1110 1140 1130 {}
C {lab_pin.sym} 1140 1130 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1140 990 1140 1020 {}
N 1140 1020 1140 1050 {}
N 1140 1020 1200 1020 {}
N 1200 1020 1280 1020 {}
C {lab_wire.sym} 1200 1020 0 0 {name=l42 sig_type=std_logic lab=TB3}
N 1320 990 1320 960 {}
N 1320 960 1400 960 {}
N 1400 960 1480 960 {}
N 1480 960 1480 990 {}
N 1400 960 1400 930 {}
C {lab_pin.sym} 1400 930 0 1 {name=l43 sig_type=std_logic lab=VPB}
N 1320 1050 1320 1080 {}
N 1320 1080 1480 1080 {}
N 1480 1080 1640 1080 {}
N 1640 1080 1760 1080 {}
N 1480 1050 1480 1080 {}
N 1640 1050 1640 1080 {}
N 1640 990 1640 960 {}
C {lab_pin.sym} 1640 960 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1080 0 1 {name=l45 sig_type=std_logic lab=PG3}
T {bit 3, 8 units} 1680 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1420 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1360 0 0 {name=MTP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1360 0 1 {name=MTN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1360 0 0 {name=MPU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 1300 1140 1270 {}
N 1140 1420 1140 1450 {}
N 1640 1360 1640 1330 {}
C {lab_pin.sym} 1320 1360 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1360 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 960 1200 1100 1200 {}
N 1100 1200 1560 1200 {}
N 1560 1200 1560 1360 {}
N 1100 1200 1100 1300 {}
N 1100 1300 1100 1420 {}
N 1520 1360 1560 1360 {}
N 1560 1360 1600 1360 {}
N 1140 1270 1140 1240 {}
C {lab_pin.sym} 1140 1240 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1140 1450 1140 1470 {}
C {lab_pin.sym} 1140 1470 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1140 1330 1140 1360 {}
N 1140 1360 1140 1390 {}
N 1140 1360 1200 1360 {}
N 1200 1360 1280 1360 {}
C {lab_wire.sym} 1200 1360 0 0 {name=l50 sig_type=std_logic lab=TB4}
N 1320 1330 1320 1300 {}
N 1320 1300 1400 1300 {}
N 1400 1300 1480 1300 {}
N 1480 1300 1480 1330 {}
N 1400 1300 1400 1270 {}
C {lab_pin.sym} 1400 1270 0 1 {name=l51 sig_type=std_logic lab=VPB}
N 1320 1390 1320 1420 {}
N 1320 1420 1480 1420 {}
N 1480 1420 1640 1420 {}
N 1640 1420 1760 1420 {}
N 1480 1390 1480 1420 {}
N 1640 1390 1640 1420 {}
N 1640 1330 1640 1300 {}
C {lab_pin.sym} 1640 1300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1420 0 1 {name=l53 sig_type=std_logic lab=PG4}
T {bit 4, 16 units} 1680 1250 0 0 0.2 0.2 {}
T {inverter} 1060 120 0 0 0.2 0.2 {}
T {pass gate VPB to PG0} 1300 120 0 0 0.2 0.2 {}
T {PG0 to VDD
when off} 1560 -100 0 0 0.2 0.2 {}
T {VB_CS mirror, I_T = I_unit (12 + code)} 2000 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MCS0 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 0 2020 -30 {}
C {lab_pin.sym} 1980 0 0 0 {name=l54 sig_type=std_logic lab=VPB}
N 2020 -30 2020 -80 {}
N 2020 30 2020 80 {}
T {base, 12 units
~17.5 uA} 1980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MCS1 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 0 2220 -30 {}
C {lab_pin.sym} 2180 0 0 0 {name=l55 sig_type=std_logic lab=PG0}
N 2220 -30 2220 -80 {}
N 2220 30 2220 80 {}
T {bit 0, 1 unit
off at code 14} 2180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MCS2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 0 2420 -30 {}
C {lab_pin.sym} 2380 0 0 0 {name=l56 sig_type=std_logic lab=PG1}
N 2420 -30 2420 -80 {}
N 2420 30 2420 80 {}
T {bit 1, 2 units
~2.9 uA} 2380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MCS3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 0 2620 -30 {}
C {lab_pin.sym} 2580 0 0 0 {name=l57 sig_type=std_logic lab=PG2}
N 2620 -30 2620 -80 {}
N 2620 30 2620 80 {}
T {bit 2, 4 units
~5.8 uA} 2580 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MCS4 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 0 2820 -30 {}
C {lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=PG3}
N 2820 -30 2820 -80 {}
N 2820 30 2820 80 {}
T {bit 3, 8 units
~11.7 uA} 2780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MCS5 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3020 0 3020 -30 {}
C {lab_pin.sym} 2980 0 0 0 {name=l59 sig_type=std_logic lab=PG4}
N 3020 -30 3020 -80 {}
N 3020 30 3020 80 {}
T {bit 4, 16 units
off at code 14} 2980 100 0 0 0.2 0.2 {}
N 2020 -80 2220 -80 {}
N 2220 -80 2420 -80 {}
N 2420 -80 2620 -80 {}
N 2620 -80 2820 -80 {}
N 2820 -80 3020 -80 {}
C {lab_pin.sym} 2020 -80 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 2020 80 2220 80 {}
N 2220 80 2420 80 {}
N 2420 80 2620 80 {}
N 2620 80 2820 80 {}
N 2820 80 3020 80 {}
N 3020 80 3220 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=MDCS l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 180 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 3220 80 3220 120 {}
N 3220 120 3220 150 {}
N 3180 180 3180 120 {}
N 3180 120 3220 120 {}
C {sg13g2_pr/rppd.sym} 3220 270 0 0 {name=RDCS w=0.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3220 210 3220 240 {}
C {lab_wire.sym} 3220 240 0 0 {name=l62 sig_type=std_logic lab=DCSS}
C {lab_pin.sym} 3220 300 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {~38 uA at code 14, one unit of MSRC
2.5u/0.3u, rppd degeneration ~0.08 V} 3320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3460 110 0 0 {name=CDS model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 3220 80 3460 80 {}
N 3460 80 3620 80 {}
C {lab_pin.sym} 3460 140 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2.4 pF decoupling} 3480 20 0 0 0.2 0.2 {}
T {VB_CSN mirror, I = I_f (38 + 6 code), a law of its own} 2000 400 0 0 0.3 0.3 {}
T {I_f ~3.7 uA, a 5.44u/1u finger on VPB; L 1u for a quarter of the gate area of L 2u
offset 6.3 codes against the core's 12: the cs current climbs faster with the code (failure 17)} 2000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MCN0 l=1u w=206.625u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 600 2020 570 {}
C {lab_pin.sym} 1980 600 0 0 {name=l301 sig_type=std_logic lab=VPB}
N 2020 570 2020 520 {}
N 2020 630 2020 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MCN1 l=1u w=32.625u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 600 2220 570 {}
C {lab_pin.sym} 2180 600 0 0 {name=l302 sig_type=std_logic lab=VPB}
N 2220 570 2220 520 {}
N 2220 630 2220 710 {}
C {lab_wire.sym} 2220 680 0 0 {name=l303 sig_type=std_logic lab=DN0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 740 0 0 {name=MSN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 740 0 0 {name=l304 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2220 740 0 1 {name=l305 sig_type=std_logic lab=VDD}
N 2220 770 2220 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MCN2 l=1u w=65.25u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 600 2420 570 {}
C {lab_pin.sym} 2380 600 0 0 {name=l306 sig_type=std_logic lab=VPB}
N 2420 570 2420 520 {}
N 2420 630 2420 710 {}
C {lab_wire.sym} 2420 680 0 0 {name=l307 sig_type=std_logic lab=DN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 740 0 0 {name=MSN1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 740 0 0 {name=l308 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2420 740 0 1 {name=l309 sig_type=std_logic lab=VDD}
N 2420 770 2420 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MCN3 l=1u w=130.5u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 600 2620 570 {}
C {lab_pin.sym} 2580 600 0 0 {name=l310 sig_type=std_logic lab=VPB}
N 2620 570 2620 520 {}
N 2620 630 2620 710 {}
C {lab_wire.sym} 2620 680 0 0 {name=l311 sig_type=std_logic lab=DN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 740 0 0 {name=MSN2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 740 0 0 {name=l312 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2620 740 0 1 {name=l313 sig_type=std_logic lab=VDD}
N 2620 770 2620 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MCN4 l=1u w=261u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 600 2820 570 {}
C {lab_pin.sym} 2780 600 0 0 {name=l314 sig_type=std_logic lab=VPB}
N 2820 570 2820 520 {}
N 2820 630 2820 710 {}
C {lab_wire.sym} 2820 680 0 0 {name=l315 sig_type=std_logic lab=DN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 740 0 0 {name=MSN3 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 740 0 0 {name=l316 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2820 740 0 1 {name=l317 sig_type=std_logic lab=VDD}
N 2820 770 2820 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MCN5 l=1u w=522u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3020 600 3020 570 {}
C {lab_pin.sym} 2980 600 0 0 {name=l318 sig_type=std_logic lab=VPB}
N 3020 570 3020 520 {}
N 3020 630 3020 710 {}
C {lab_wire.sym} 3020 680 0 0 {name=l319 sig_type=std_logic lab=DN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 740 0 0 {name=MSN4 l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 740 0 0 {name=l320 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 3020 740 0 1 {name=l321 sig_type=std_logic lab=VDD}
N 3020 770 3020 900 {}
T {base, 38 fingers
~143 uA at tt} 1980 920 0 0 0.2 0.2 {}
T {bit 0, 6 fingers, ~22 uA
switch 3u/0.13u} 2180 920 0 0 0.2 0.2 {}
T {bit 1, 12 fingers, ~45 uA
switch 6u/0.13u} 2380 920 0 0 0.2 0.2 {}
T {bit 2, 24 fingers, ~90 uA
switch 12u/0.13u} 2580 920 0 0 0.2 0.2 {}
T {bit 3, 48 fingers, ~180 uA
switch 24u/0.13u} 2780 920 0 0 0.2 0.2 {}
T {bit 4, 96 fingers, ~359 uA
switch 48u/0.13u} 2980 920 0 0 0.2 0.2 {}
T {legs fixed on VPB, switched at the drain: no cs load on the pass gates,
no charge onto VPB at a code step; ~0.1 V across a switch, legs keep >= 0.3 V} 2000 1000 0 0 0.2 0.2 {}
N 2020 520 2220 520 {}
N 2220 520 2420 520 {}
N 2420 520 2620 520 {}
N 2620 520 2820 520 {}
N 2820 520 3020 520 {}
C {lab_pin.sym} 2020 520 0 0 {name=l322 sig_type=std_logic lab=VDD}
N 2020 900 2220 900 {}
N 2220 900 2420 900 {}
N 2420 900 2620 900 {}
N 2620 900 2820 900 {}
N 2820 900 3020 900 {}
N 3020 900 3220 900 {}
N 3220 900 3340 900 {}
N 3340 900 3460 900 {}
N 3460 900 3580 900 {}
N 3580 900 3620 900 {}
N 3620 680 3620 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MDCN0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 900 3220 970 {}
N 3180 1000 3180 940 {}
N 3180 940 3220 940 {}
N 3220 1000 3220 1030 {}
N 3220 1030 3220 1060 {}
C {lab_pin.sym} 3220 1060 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 1000 0 0 {name=MDCN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3340 900 3340 970 {}
N 3300 1000 3300 940 {}
N 3300 940 3340 940 {}
N 3340 1000 3340 1030 {}
N 3340 1030 3340 1060 {}
C {lab_pin.sym} 3340 1060 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 1000 0 0 {name=MDCN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3460 900 3460 970 {}
N 3420 1000 3420 940 {}
N 3420 940 3460 940 {}
N 3460 1000 3460 1030 {}
N 3460 1030 3460 1060 {}
C {lab_pin.sym} 3460 1060 0 1 {name=l325 sig_type=std_logic lab=VSS}
T {~434 uA at code 13, 72 uA a 2u finger as in MCSN
six fingers of MCSN as three devices, each its own gate,
for matching against its 48u copy; not eight, as the legs'
gate area on VPB then slows start-up at IREF 5 uA past 5 us} 3200 1090 0 0 0.2 0.2 {}
T {VB_BLD} 3800 -200 0 0 0.3 0.3 {}
N 3840 -60 3900 -60 {}
N 3900 -60 4060 -60 {}
N 4060 -60 4200 -60 {}
C {lab_pin.sym} 3840 -60 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3900 0 0 0 {name=RDBL w=1u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3900 -30 3900 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 90 0 0 {name=MDBL l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 90 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 3900 30 3900 60 {}
C {lab_wire.sym} 3900 60 0 0 {name=l75 sig_type=std_logic lab=DBS}
N 3900 120 3900 150 {}
N 3900 150 3900 200 {}
N 3860 90 3860 150 {}
N 3860 150 3900 150 {}
C {sg13g2_pr/rppd.sym} 4060 60 0 0 {name=RV w=0.5u l=104u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4060 30 4060 -60 {}
N 4060 90 4060 150 {}
C {sg13g2_pr/cap_cmim.sym} 4200 90 2 0 {name=CDB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 4200 60 4200 -60 {}
N 3900 150 4060 150 {}
N 4060 150 4200 150 {}
N 4200 150 4340 150 {}
N 4200 120 4200 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 230 0 0 {name=MBSK l=0.3u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 230 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 230 0 0 {name=l77 sig_type=std_logic lab=VB_CS}
C {sg13g2_pr/rppd.sym} 3900 320 0 0 {name=RBSK w=1.0u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3900 260 3900 290 {}
C {lab_wire.sym} 3900 290 0 0 {name=l78 sig_type=std_logic lab=BSKS}
C {lab_pin.sym} 3900 350 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {~72 uA, one unit of MBLD
with its 1u x 4.2u rppd, at L 0.25u for headroom} 3600 30 0 0 0.2 0.2 {}
T {0.5u x 104u, takes V_SG/RV, so R1 carries
16 V_SG/RV (~0.34 mA at tt), less the
bleed mirror's own error} 4080 190 0 0 0.2 0.2 {}
T {2.4 pF} 4230 60 0 0 0.2 0.2 {}
T {~93 uA, two units of MSRC
feeds the VB_BLD diode and RV} 4000 280 0 0 0.2 0.2 {}
T {VG_CG replica} 4600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=RREP w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4800 -30 4800 -60 {}
C {lab_pin.sym} 4800 -60 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 120 0 0 {name=MREP l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 120 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 4800 30 4800 60 {}
N 4800 60 4800 90 {}
N 4760 120 4760 60 {}
N 4760 60 4800 60 {}
N 4800 60 5000 60 {}
N 5000 60 5160 60 {}
C {sg13g2_pr/cap_cmim.sym} 5000 90 0 0 {name=CDG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 120 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 210 0 0 {name=MRSK l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 210 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 210 0 0 {name=l84 sig_type=std_logic lab=VB_CS}
N 4800 150 4800 180 {}
C {lab_wire.sym} 4800 180 0 0 {name=l85 sig_type=std_logic lab=XR}
C {sg13g2_pr/rppd.sym} 4800 300 0 0 {name=RRSK w=0.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4800 240 4800 270 {}
C {lab_wire.sym} 4800 270 0 0 {name=l86 sig_type=std_logic lab=RSK}
C {lab_pin.sym} 4800 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {drops ~0.05 V
VG_CG = VDD - 0.05 V} 4480 -30 0 0 0.2 0.2 {}
T {~46 uA, 2.2u/0.13u
at MCG's density, XR ~ X ~0.47 V} 4900 110 0 0 0.2 0.2 {}
T {2.4 pF} 5020 20 0 0 0.2 0.2 {}
T {~46 uA, one unit of MSRC} 4900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=CVN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 100 430 0 0 {name=l7c sig_type=std_logic lab=VN}
C {lab_pin.sym} 100 490 0 0 {name=l7d sig_type=std_logic lab=VSS}
T {1 pF, holds VN near VSS against the
supply ramp so only IREF starts the core} 130 440 0 0 0.2 0.2 {}
