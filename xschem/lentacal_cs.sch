v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=X}
C {ipin.sym} 0 220 0 0 {name=p4 lab=VB_CSN}
C {opin.sym} 1260 0 0 0 {name=p5 lab=CSD}
N 0 0 100 0 {}
N 100 0 100 -120 {}
N 100 0 100 120 {}
C {sg13g2_pr/cap_cmim.sym} 160 -120 3 0 {name=CCP model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 120 3 0 {name=CCN model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
N 100 -120 130 -120 {}
N 100 120 130 120 {}
T {1.5 pF each, ac coupling
of X to the two gates} 130 -210 0 0 0.2 0.2 {}
N 190 -120 300 -120 {}
N 300 -120 420 -120 {}
N 420 -120 540 -120 {}
N 540 -120 700 -120 {}
N 190 120 300 120 {}
N 300 120 420 120 {}
N 420 120 540 120 {}
N 540 120 700 120 {}
C {lab_wire.sym} 300 -120 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_wire.sym} 300 120 0 0 {name=l2 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 420 -90 2 0 {name=RFP w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 420 -60 420 0 {}
N 420 0 740 0 {}
T {~22 kohm, dc bias of
MCSP from CSD} 330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 150 2 0 {name=RBN w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 420 180 420 220 {}
N 420 220 0 220 {}
T {~22 kohm, gate feed
from the VB_CSN diode} 330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -120 0 0 {name=MCSP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MCSN l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -120 740 -150 {}
N 740 120 740 150 {}
N 740 -150 740 -180 {}
C {lab_pin.sym} 740 -180 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 740 150 740 180 {}
C {lab_pin.sym} 740 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 740 -90 740 0 {}
N 740 0 740 90 {}
T {~1.49 mA, 48u/0.13u
carries the MCSN current, adds its gm} 830 -170 0 0 0.2 0.2 {}
T {~1.49 mA, 24 x 2u fingers, gm_cs ~22.5 mS
with MCSP, set by the output balance
against the cg side and the capacitance at RFIN} 830 80 0 0 0.2 0.2 {}
N 740 0 1160 0 {}
N 1160 0 1260 0 {}
