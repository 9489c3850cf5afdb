v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lentacal_load: rppd loads, output coupling to the mixer, supply decoupling} -100 -300 0 0 0.3 0.3 {}
T {R1 and R2 are built from one unit rppd (2 x 1.5 um, ~230 ohm) for the common-centroid array:
R1 = 4 units in series (~920 ohm), R2 = 1 unit. Balance and noise cancellation rest on their ratio.} -100 -270 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=CGD}
C {ipin.sym} -100 -140 0 0 {name=p4 lab=CSD}
C {opin.sym} -100 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -100 -100 0 0 {name=p6 lab=OUTN}
T {R1: CG load, 4 units (~920 ohm) from VDD to CGD: R1 || 150 ohm sets the CG half of the gain;
its drop (~0.5 V at the R1 current left by the bleed) is the stack's headroom budget.} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1A w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=R1AB}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1B w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=R1AB}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=R1BC}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1C w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=R1BC}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=R1CD}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R1D w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 1 {name=l6b sig_type=std_logic lab=R1CD}
C {lab_pin.sym} 300 180 0 1 {name=l6c sig_type=std_logic lab=CGD}
T {R2: CS load, 1 unit (~230 ohm) from OUTN to a 20 pF return, so OUTN draws no DC;
with the mixer's 150 ohm it sets gm_CS R_CS = R_CG / Rs (balance and cancellation).} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=2e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=R2B}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CR2 model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=R2B}
C {lab_pin.sym} 500 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {C_A, C_B: 5 pF output couplings (-j13 ohm against the mixer's 150 ohm); top plate on the
drain side, bottom plate (estimated 25 fF to substrate) on the output.} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CA model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l11 sig_type=std_logic lab=CGD}
C {lab_pin.sym} 700 30 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CB model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=CSD}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWA model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWB model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {R3, R4: ~10 kohm DC returns that set both outputs at VSS; a mixer biased at 0.6 V draws
only ~60 uA through each, equal on both sides.} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Supply decoupling: 4 x 15 pF = 60 pF VDD to VSS (10 pF against the 1 nH supply bond would
leave -j11 ohm at 2.44 GHz; 60 pF leaves ~-j1 ohm).} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CDEC1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CDEC2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CDEC3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CDEC4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
