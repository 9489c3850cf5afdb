v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -120 0 0 0 {name=p3 lab=RFIN}
C {iopin.sym} 1000 0 0 0 {name=p4 lab=X}
C {iopin.sym} 1000 -140 0 0 {name=p5 lab=CGD}
C {ipin.sym} 300 -60 0 0 {name=p6 lab=VG_CG}
C {ipin.sym} 300 60 0 0 {name=p7 lab=VB_CS}
C {ipin.sym} 300 -220 0 0 {name=p8 lab=VB_BLD}
N -120 0 0 0 {}
N 0 0 100 0 {}
C {sg13g2_pr/cap_cmim.sym} 130 0 1 0 {name=CIN model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
T {8.4 pF, 75 x 75 um, the largest one mim
dc block at RFIN, bottom plate on RFIN} 90 -90 0 0 0.2 0.2 {}
N 160 0 400 0 {}
N 400 0 880 0 {}
N 880 0 1000 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 0 0 {name=MCG l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -60 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 400 -30 400 0 {}
N 300 -60 360 -60 {}
T {~1.49 mA, 36 x 2u fingers, gm + gmb ~16.3 mS
1/gm sets the match against ~600 fF at RFIN} 520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=MSRC l=0.3u w=80.0u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 400 0 400 30 {}
N 300 60 360 60 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=RSRC w=16.0u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 90 400 120 {}
C {lab_wire.sym} 400 120 0 0 {name=l5 sig_type=std_logic lab=SRCS}
C {lab_pin.sym} 400 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {~1.49 mA, 32 units of the VB_CS diode
X ~0.47 V leaves MSRC its vds at VDD = 1.08 V} 520 40 0 0 0.2 0.2 {}
T {32 units of 0.5u x 3u, ~0.08 V degeneration} 520 130 0 0 0.2 0.2 {}
N 400 -90 400 -140 {}
N 400 -140 880 -140 {}
N 880 -140 1000 -140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -220 0 0 {name=MBLD l=0.25u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -220 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 400 -190 400 -140 {}
N 300 -220 360 -220 {}
C {sg13g2_pr/rppd.sym} 400 -310 0 0 {name=RBLD w=16u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 -280 400 -250 {}
C {lab_wire.sym} 400 -250 0 0 {name=l9 sig_type=std_logic lab=BLDS}
C {lab_pin.sym} 400 -340 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {~1.15 mA, 16 units of the VB_BLD diode
takes part of the cg current past R1
L 0.25u: a lower vdsat keeps M_CG saturated} 520 -250 0 0 0.2 0.2 {}
T {16 units of 1u x 4.2u, ~0.08 V, the diode's degeneration} 520 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CDG model=cap_cmim w=23.5u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l11 sig_type=std_logic lab=VG_CG}
C {lab_pin.sym} 1200 -270 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1320 -300 0 0 {name=CDS model=cap_cmim w=23.5u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l13 sig_type=std_logic lab=VB_CS}
C {lab_pin.sym} 1320 -270 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 -300 0 0 {name=CDB model=cap_cmim w=23.5u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -270 0 0 {name=l16 sig_type=std_logic lab=VB_BLD}
T {2.7 pF each, 23.5 x 75 um, beside the gate bars
ac ground at the rf gates whatever the lines to the bias
vb_bld to vdd, like the bleed's source and the bias's own cap} 1180 -440 0 0 0.2 0.2 {}
