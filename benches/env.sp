* lentacal bench environment: one fixture, the same at every corner.
* The deck that includes it defines the two sources, on nodes SRC and SUP:
*   VSRC SRC 0 ...   the antenna's open-circuit voltage (ac, sin or 0)
*   VSUP SUP 0 ...   the board supply ({vdd}, or a ramp to it)
* and the parameters code (the trim code, 0..31), tcorner (the corner's
* temperature in C, used only to hold the source's noise at 290 K) and vcm (the
* mixer's DC level at its inputs: 0 for a mixer returned to VSS).

* 50 ohm source, its noise held at 290 K: dtemp moves a resistor's noise
* temperature, an instance temp= does not. DC-coupled to ground, as an antenna is.
RS SRC ANT 50 dtemp={16.85-tcorner}
* Bond wire 1.0 nH, Q = 20 at 2.44 GHz (0.77 ohm). Re(Zin) is looked into RFIN
* from here (pad included); S11 is referred to 50 ohm at ANT.
LBOND ANT BW 1n
RBOND BW RFIN 0.77
* Die pad 100 fF, Q = 20 at 2.44 GHz (32.6 ohm in series), to the die's VSS.
CPAD RFIN PADQ 100f
RPAD PADQ VSS 32.6

* Supply: 0.5 ohm and 1.0 nH to the die's VDD; VSS to the board through the
* paddle downbonds, 0.2 nH and 0.1 ohm.
RSUP SUP SUPL 0.5
LSUP SUPL VDD 1n
LGND VSS GNDL 0.2n
RGND GNDL 0 0.1

* IREF: 10 uA from the SoC's reference, ramping with the supply, 1 Mohm beside it.
GIREF 0 IREF SUP 0 {10u/vdd}
RIREF IREF 0 1meg

* Trim pins: 0 V or the supply, through 1 kohm each.
ET0 T0 0 SUP 0 {floor(code/1)-2*floor(code/2)}
ET1 T1 0 SUP 0 {floor(code/2)-2*floor(code/4)}
ET2 T2 0 SUP 0 {floor(code/4)-2*floor(code/8)}
ET3 T3 0 SUP 0 {floor(code/8)-2*floor(code/16)}
ET4 T4 0 SUP 0 {floor(code/16)-2*floor(code/32)}
RT0 T0 TRIM0 1k
RT1 T1 TRIM1 1k
RT2 T2 TRIM2 1k
RT3 T3 TRIM3 1k
RT4 T4 TRIM4 1k

* The IP.
XDUT VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lentacal

* Passive-mixer input, per side: 150 ohm (noiseless in .noise: its noise is the
* mixer's) to the mixer's DC level vcm, and 100 fF, to the die's VSS.
RMIXP OUTP MIXP 150 noisy=0
VMIXP MIXP VSS {vcm}
CMIXP OUTP VSS 100f
RMIXN OUTN MIXN 150 noisy=0
VMIXN MIXN VSS {vcm}
CMIXN OUTN VSS 100f
