* 50 ohm source at 290 K, dc-coupled to ground as an antenna is
* dtemp sets its noise temperature, because an instance temp= does not
RS SRC ANT 50 dtemp={16.85-tcorner}

* bond wire 1.0 nH, q 20 at 2.44 GHz
LBOND ANT BW 1n
RBOND BW RFIN 0.77
* die pad 100 fF, q 20
CPAD RFIN PADQ 100f
RPAD PADQ VSS 32.6

* supply bond, vss through the paddle downbonds
RSUP SUP SUPL 0.5
LSUP SUPL VDD 1n
LGND VSS GNDL 0.2n
RGND GNDL 0 0.1

* iref from the soc's reference, ramping with the supply, 1 Mohm beside it
BIREF 0 IREF I = {iref/vdd}*v(sup)*(time >= {tiref} ? 1 : 0)
RIREF IREF 0 1meg

* trim pins through 1 kohm, codealt from ton to toff with 20 ns edges
BT0 T0 0 V = v(sup)*({floor(code/1)-2*floor(code/2)} + (min(max((time-{ton})/20n, 0), 1) - min(max((time-{toff})/20n, 0), 1))*({floor(codealt/1)-2*floor(codealt/2)} - {floor(code/1)-2*floor(code/2)}))
BT1 T1 0 V = v(sup)*({floor(code/2)-2*floor(code/4)} + (min(max((time-{ton})/20n, 0), 1) - min(max((time-{toff})/20n, 0), 1))*({floor(codealt/2)-2*floor(codealt/4)} - {floor(code/2)-2*floor(code/4)}))
BT2 T2 0 V = v(sup)*({floor(code/4)-2*floor(code/8)} + (min(max((time-{ton})/20n, 0), 1) - min(max((time-{toff})/20n, 0), 1))*({floor(codealt/4)-2*floor(codealt/8)} - {floor(code/4)-2*floor(code/8)}))
BT3 T3 0 V = v(sup)*({floor(code/8)-2*floor(code/16)} + (min(max((time-{ton})/20n, 0), 1) - min(max((time-{toff})/20n, 0), 1))*({floor(codealt/8)-2*floor(codealt/16)} - {floor(code/8)-2*floor(code/16)}))
BT4 T4 0 V = v(sup)*({floor(code/16)-2*floor(code/32)} + (min(max((time-{ton})/20n, 0), 1) - min(max((time-{toff})/20n, 0), 1))*({floor(codealt/16)-2*floor(codealt/32)} - {floor(code/16)-2*floor(code/32)}))
RT0 T0 TRIM0 1k
RT1 T1 TRIM1 1k
RT2 T2 TRIM2 1k
RT3 T3 TRIM3 1k
RT4 T4 TRIM4 1k

XDUT VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lentacal

* passive-mixer input per side, 150 ohm to vcm and 100 fF
* the 150 ohm is noiseless because its noise belongs to the mixer
RMIXP OUTP MIXP 150 noisy=0
VMIXP MIXP VSS {vcm}
CMIXP OUTP VSS 100f
RMIXN OUTN MIXN 150 noisy=0
VMIXN MIXN VSS {vcm}
CMIXN OUTN VSS 100f
