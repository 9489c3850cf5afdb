v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=CGD}
C {ipin.sym} 0 300 0 0 {name=p4 lab=CSD}
C {opin.sym} 860 0 0 0 {name=p5 lab=OUTP}
C {opin.sym} 860 300 0 0 {name=p6 lab=OUTN}
N 200 -500 200 -470 {}
C {lab_pin.sym} 200 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=R1_1 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -410 200 -390 {}
C {lab_wire.sym} 200 -390 0 0 {name=l2 sig_type=std_logic lab=R1N1}
C {sg13g2_pr/rppd.sym} 200 -360 0 0 {name=R1_2 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -330 200 -310 {}
C {lab_wire.sym} 200 -310 0 0 {name=l3 sig_type=std_logic lab=R1N2}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=R1_3 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -250 200 -230 {}
C {lab_wire.sym} 200 -230 0 0 {name=l4 sig_type=std_logic lab=R1N3}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1_4 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -170 200 -150 {}
C {lab_wire.sym} 200 -150 0 0 {name=l5 sig_type=std_logic lab=R1N4}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=R1_5 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1, 6 units
~1.4 kohm
~0.34 mA} 40 -460 0 0 0.2 0.2 {}
N 200 -90 200 -70 {}
C {lab_wire.sym} 200 -70 0 0 {name=l5b sig_type=std_logic lab=R1N5}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=R1_6 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -10 200 0 {}
N 0 0 200 0 {}
T {R1 and R2 are units of one
rppd array, 2u x 1.5u each} -120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 0 3 0 {name=CA model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 200 0 300 0 {}
N 360 0 600 0 {}
N 600 0 720 0 {}
N 720 0 860 0 {}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {5 pF output coupling} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 300 3 0 {name=CB model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 0 300 300 300 {}
N 360 300 480 300 {}
N 480 300 600 300 {}
N 600 300 720 300 {}
N 720 300 860 300 {}
C {sg13g2_pr/rppd.sym} 480 330 0 0 {name=R2_1 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 480 360 480 380 {}
C {lab_wire.sym} 480 380 0 0 {name=l8 sig_type=std_logic lab=R2B}
C {sg13g2_pr/cap_cmim.sym} 480 410 0 0 {name=CR2A model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 480 440 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 410 0 0 {name=CR2B model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 400 380 480 380 {}
C {lab_pin.sym} 400 440 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 330 0 0 {name=R4 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 360 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {5 pF output coupling} 280 240 0 0 0.2 0.2 {}
T {R2, 1 unit, cs load
CR2A, CR2B, 2 x 8.4 pF return, no dc in R2} 170 360 0 0 0.2 0.2 {}
T {~10 kohm
dc return} 580 100 0 0 0.2 0.2 {}
T {~10 kohm
dc return} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -380 0 0 {name=CDEC1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1000 -410 1000 -440 {}
N 1000 -350 1000 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -380 0 0 {name=CDEC2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1120 -410 1120 -440 {}
N 1120 -350 1120 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -380 0 0 {name=CDEC3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1360 -410 1360 -440 {}
N 1360 -350 1360 -320 {}
N 940 -440 1000 -440 {}
N 1000 -440 1120 -440 {}
N 1120 -440 1240 -440 {}
N 1240 -440 1360 -440 {}
N 940 -320 1000 -320 {}
N 1000 -320 1120 -320 {}
N 1120 -320 1240 -320 {}
N 1240 -320 1360 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -380 0 0 {name=CDEC4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1480 -410 1480 -440 {}
N 1480 -350 1480 -320 {}
N 1360 -440 1480 -440 {}
N 1360 -320 1480 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -380 0 0 {name=CDEC5 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1600 -410 1600 -440 {}
N 1600 -350 1600 -320 {}
N 1480 -440 1600 -440 {}
N 1480 -320 1600 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1720 -380 0 0 {name=CDEC6 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1720 -410 1720 -440 {}
N 1720 -350 1720 -320 {}
N 1600 -440 1720 -440 {}
N 1600 -320 1720 -320 {}
C {sg13g2_pr/cap_cmim.sym} 1840 -380 0 0 {name=CDEC7 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
N 1840 -410 1840 -440 {}
N 1840 -350 1840 -320 {}
N 1720 -440 1840 -440 {}
N 1720 -320 1840 -320 {}
C {lab_pin.sym} 940 -440 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -320 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {supply decoupling, 7 x 8.4 pF = 59 pF, the plan's floor 50 pF
each mim at the 75 x 75 um limit} 980 -520 0 0 0.2 0.2 {}
