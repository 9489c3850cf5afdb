# lentacal design notes

## Runs

| run | what was run | netlist |
|---|---|---|
| S4 | `signoff run signoff/lentacal.toml` on the tree of the commit that adds this line, 2026-12-24: every bench of S3 with rf_held, rf_wires, the start-up decks at IREF 5 and 20 uA and 30 samples at every corner | extracted core (capacitance only) with the schematic bias; rf_schematic and the decks on the schematic |
| F1 | `signoff sim signoff/lentacal.toml rf --corner fast_hot --samples 0`, first on a tree whose benches call the trim procedure without options while its default target was 50 ohm, then at fast_hot and tt on the tree that makes 46 ohm the default (failure 35) | extracted core (capacitance only) with the schematic bias |
| X2 | `make crossings` on the same tree: rf_schematic, rf_held, startup, outdc and bias at the seven crossings (table under Crossings) | schematic; rf_held on the extracted core |
| P1 | `signoff run signoff/lentacal_rc.toml` on the same tree | the core extracted with wire resistance and capacitance |
| L2 | `signoff run signoff/lentacal_core.toml` on the same tree | layout |
| D2 | `make datasheet` on the same tree: the model bench, the sweep, rf and rf_held, the window bench (trim target 40 to 50 ohm), benches/gamma.sp and benches/resistors.sp | extracted core with the schematic bias; the gamma and resistor decks are kit devices alone |
| A1, W1 | rf and rf_schematic on the commit that adopts G1, and the window bench on the tree before the K3 and C5 bias (doc/attempts/) | extracted and schematic |
| R1 | rf_schematic at the four corners on a scratch copy with rfmode = 1 on M_CG, M_SRC, M_BLD, M_CSN and M_CSP, one device at a time at tt, and once with the kit's RF card copied with rgo = 0; tree before K3 and C5, not kept | schematic |
| K1 to K3, C1 to C5 | scratch copies with lentacal_bias changed (the third round's attempts below) | extracted and schematic |
| S3 | `signoff run signoff/lentacal.toml` on the tree of the commit that adds the model, 2026-12-24: S2's benches and the model bench at the four corners. The circuit is S2's, and every figure of S2 below was read again from S3 unchanged | as S2; the model bench's block runs use the extracted core |
| M1 | `make linearity` on the same tree: the model bench at the four corners, then the fitted model in Icarus over -50 to -5 dBm | model |
| D1 | `make datasheet` on the same tree: the sweep bench (benches/sweep.tcl, 1.5 to 3.5 GHz and Re(Zin) at every code) at the four corners and benches/gamma.sp at tt | extracted core with the schematic bias; the gamma deck is kit devices alone |
| S2 | `signoff run signoff/lentacal.toml` on the tree of the commit that adds this table, 2026-12-24: rf and tone on the extracted lentacal_core, startup, startup_late, outdc and bias decks, rf_schematic on the leaf schematics, 30 mismatch samples at tt | **extracted** core (Magic, capacitance only) with the **schematic** bias for rf and tone; **schematic** with the estimated wire loads of spice/lentacal_core_est.spice for rf_schematic |
| L1 | `signoff run signoff/lentacal_core.toml` on the same tree: DRC, LVS, extraction and the core's own row | layout |
| X1 | `make crossings` on the same tree (table below) | schematic with estimated wire loads |
| N1 | the rf_schematic deck of run S2 at tt and slow_hot, run again with `noise` and `print all` to split F - 1 by device | schematic |
| E1 to E7 | scratch copies of the tree, `signoff sim ... rf --corner tt,slow_cold,slow_hot,fast_hot`, one change each (the attempts below); not kept in the repository | schematic unless the line says extracted |
| B1 to B3, H1 to H2 | scratch copies with lentacal_bias changed, rf and rf_schematic at the four corners, some with 30 samples, start-up and crossings (Attempts on the plan's open budgets); not kept | extracted and schematic, as each line says |

Run S1, the first circuit's, is no longer reproduced by the tree: its figures below are quoted
for comparison only.

## The CG stack at each corner

Run S2, rf_schematic, at the code the trim finds. The margins are Vds - Vdsat (PSP's vdss)
of each device; the plan's budget is 50 mV.

| corner | code | R1 drop | v(X) | VDD - VG_CG | M_CG | M_SRC | M_BLD | bleed sink | M_CSN |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 0.469 V | 0.471 V | 0.052 V | 59 mV | 190 mV | 77 mV | 87 mV | 279 mV |
| slow_cold | 24 | 0.476 V | 0.311 V | 0.050 V | 116 mV | 55 mV | 133 mV | -18 mV | 124 mV |
| slow_hot | 14 | 0.618 V | 0.311 V | 0.058 V | -68 mV | -15 mV | 201 mV | -110 mV | 99 mV |
| fast_hot | 7 | 0.479 V | 0.631 V | 0.055 V | -21 mV | 313 mV | 31 mV | 183 mV | 434 mV |

The first circuit (run S1) needed ~1.22 V at slow_hot, with M_SRC 117 mV into triode. The
stack now fits 1.08 V with M_CG and M_SRC within 70 mV of saturation at slow_hot, not
with the 50 mV budgeted. What is left is the bleed sink (failure 16): at slow_hot it
leaves triode only above ~1.15 V, so the R1 drop is 0.62 V there against 0.47 V at the
other corners.

## Capacitance at RFIN, CGD and CSD

Im(Yin)/w at RFIN with the pad's 100 fF, at the found code, run S2. The layout's share is
the extracted figure less the schematic's with its estimated wire loads.

| corner | schematic with estimates | extracted | layout's share |
|---|---|---|---|
| tt | 648 fF | 664 fF | 16 fF |
| slow_cold | 640 fF | 650 fF | 10 fF |
| slow_hot | 702 fF | 685 fF | -17 fF |
| fast_hot | 676 fF | 676 fF | 0 fF |

At slow_hot the schematic reads above the extracted core because its M_CG is deeper in
triode (R1 drop 0.62 V). The match's wall, where Re(Zin) = 46 ohm has no solution, is
1/(2 R_t w) = 709 fF; at 680 fF the slope is about 0.3 dB of gain per 10 fF.

Extracted net capacitance of the drawn core, summed over every capacitor on the net
(run L1), against the estimates that the schematic runs use:

| net | extracted | estimate (spice/lentacal_core_est.spice) | main parts |
|---|---|---|---|
| RFIN | 55.5 fF | 50 fF | C_IN's bottom plate, 75 x 75 um of Metal5 |
| X | 71.6 fF | 60 fF | finger coupling inside M_CG and M_SRC 37.5 fF, VSS 21 fF |
| GN, GP | 32 fF each | none (inside lentacal_cs) | CCN/CCP bottom plates 11.5 fF, gate to guard ring 10 fF |
| CGD | 56.8 fF | 40 fF | X 17 fF, VSS 12 fF, bleed source 10 fF |
| CSD | 48.4 fF | 40 fF | VSS 24 fF, VDD 11 fF |
| OUTP, OUTN | 41.4, 43.2 fF | 25 fF | CA/CB bottom plates |

The plan asked for a layout share of at most 25 fF at RFIN; the drawn core meets that
at the match (16 fF at tt), but not on the X, GN and GP nets taken alone, which the
schematic had underestimated (failure 19).

## Trim

Trim law I_T = I_unit (12 + code), target 46 ohm; Re(Zin) falls by 0.24 to 1.01 ohm a code over codes 4 to 27 (run D2). The table is run S2, before the K3 bias core; the datasheet gives the codes of run D2.

| corner | code, extracted | Re(Zin) at code 14 | Re(Zin) trimmed | code, schematic | Re(Zin) trimmed, schematic |
|---|---|---|---|---|---|
| tt | 14 | 45.8 ohm | 45.8 ohm | 14 | 46.3 ohm |
| slow_cold | 25 | 52.0 ohm | 45.8 ohm | 24 | 46.2 ohm |
| slow_hot | 13 | 45.3 ohm | 46.3 ohm | 14 | 45.5 ohm |
| fast_hot | 5 | 40.7 ohm | 46.4 ohm | 7 | 46.0 ohm |

Codes run 5 to 25 on the extracted core and 7 to 24 on the schematic, at least 5 from each
end at the four corners. The crossings reach code 9 at ss with bcs passives, 85 C (X1).

## Balance

Nominal at the corners, extracted (run S2): -0.17 dB tt, +0.35 dB slow_cold, -0.32 dB
slow_hot, -0.90 dB fast_hot; phase -0.9 to -5.1 deg. The 30 mismatch samples at tt read
-0.81 to +0.35 dB and -5.3 to -3.9 deg, a sigma of 0.29 dB and 0.37 deg; the plan's
3 sigma of 0.4 dB is not met. A CS bias diode of four fingers instead of one (a scratch
copy, 30 samples) cut sigma to 0.19 dB only, so the diode is not the only source. The
drift over the corners is failure 17.

## Noise

F - 1 by device, run N1 (schematic with estimated wire loads):

| device | tt | slow_hot |
|---|---|---|
| M_CSP | 0.48 | 0.61 |
| M_CSN | 0.37 | 0.49 |
| M_BLD and RBLD | 0.50 | 0.58 |
| M_SRC and RSRC | 0.41 | 0.46 |
| R2 | 0.16 | 0.20 |
| R1 | 0.06 | 0.07 |
| M_CG (cancelled) | 0.02 | 0.04 |
| total F - 1, NF | 2.04, 4.83 dB | 2.50, 5.44 dB |

## Start-up and IREF

IREF only starts the bias: MSU2, four times MN1, shunts up to 20 uA at the weakest corner.
The bias bench measures I_core moving at most 0.0064 % between IREF of 5 and 20 uA at
the four corners (row iref_shift, run S2). With IREF arriving 2 us after the supply
reaches 90 %, the supply current settles within 4.5 us (row startup_late, slow_cold, code
31). The live operating point is 1.05 mA at its lowest (slow_cold, code 0); a core that
never started draws about 1 uA, so the startup post script refuses an operating point
below 0.3 mA. With the code stepped from 0 to 31 and back while running (20 ns edges on
the trim pins), the supply current 4 to 5 us after each step is within 0.1 % of the
operating point of the new code at every corner (rows trim_step_up and trim_step_back).

## Crossings

<!-- crossings table: written by tcl/crossings.tcl -->
Run X2: `make crossings` (2026-12-24, schematic, exit 1).

| crossing | code | av_db | nf_db | bal_amp_db | rezin_ohm | margin_cg_v | margin_src_v | margin_bld_v | margin_csn_v | margin_bsk_v | iref_shift_pct | settle_us | iout_p_ua | held_code | held_rezin_ohm | held_nf_db | held_bal_amp_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowres_hot (ss, 1.08 V, 85 C, bcs) | 12 | 9.336 | 5.522 | 0.7344 | 46.22 | 0.05293 | 0.01572 | 0.1107 | 0.06823 | -0.04271 | 0.0001699 | 0.8399 | 66.2 | 10 | 46.28 | 5.572 | 0.7222 |
| ss_lowres_cold (ss, 1.08 V, -20 C, bcs) | 13 | 9.912 | 4.425 | 0.6908 | 45.83 | 0.151 | 0.06693 | 0.1342 | 0.09731 | 0.03673 | 0.0001147 | 1.457 | 67.28 | 10 | 46.91 | 4.498 | 0.65 |
| ff_lowvdd_hot (ff, 1.08 V, 85 C, bcs) | 10 | 9.564 | 5.391 | -0.4098 | 46.17 | -1.707e-05 | 0.1144 | 0.04737 | 0.1987 | 0.04853 | 0.001107 | 0.7533 | 66.2 | 8 | 46.11 | 5.472 | -0.2134 |
| ff_highres_hot (ff, 1.32 V, 85 C, wcs) | 14 | 10.3 | 5.171 | -1.618 | 46.02 | 0.02104 | 0.3209 | 0.03225 | 0.4229 | 0.2543 | 0.001768 | 1.025 | 54.47 | 14 | 45.38 | 5.189 | -1.55 |
| ff_highres_cold (ff, 1.32 V, -20 C, wcs) | 14 | 10.57 | 4.186 | -1.259 | 46.12 | 0.1086 | 0.3755 | 0.07711 | 0.454 | 0.347 | 0.0001082 | 1.055 | 55.38 | 14 | 45.72 | 4.202 | -1.214 |
| ss_highvdd_cold (ss, 1.32 V, -20 C, wcs) | 18 | 10.71 | 4.195 | -0.7044 | 45.72 | 0.1691 | 0.2693 | 0.1203 | 0.3187 | 0.2381 | 8.536e-05 | 1.167 | 55.38 | 17 | 45.83 | 4.222 | -0.6738 |
| tt_lowvdd_hot (tt, 1.08 V, 85 C, typ) | 14 | 9.689 | 5.349 | -0.2671 | 45.88 | 0.0127 | 0.05006 | 0.08481 | 0.125 | -0.01931 | 0.0004447 | 0.782 | 59.77 | 12 | 46.16 | 5.399 | -0.1596 |
<!-- end of crossings table -->

## Model

model/fit.tcl (the model bench) trims the whole amplifier at the corner, reads the four
bias pins from its operating point, and runs the signal core alone with those pins held by
sources: .ac for G and the pad transfer Hp, .noise for the noise figure, and transient
tones at -30, -20, -15 and -10 dBm for c3, fitted by least squares to
Y/X = G (1 + c3 |X|^2). The whole amplifier's .ac at the same code gives the transistors'
gain. Run S3:

| corner | code | G | c3 (1/V^2) | NF | transistors | model less transistors | IIP3, model | IIP3, closed form |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 9.87 dB, -16.5 deg | -6.80 + 0.84j | 4.85 dB | 9.69 dB | +0.18 dB | 0.65 dBm | 0.65 dBm |
| slow_cold | 25 | 10.03 dB, -18.1 deg | -11.95 + 0.95j | 4.37 dB | 9.86 dB | +0.17 dB | -1.65 dBm | -1.65 dBm |
| slow_hot | 13 | 8.92 dB, -16.2 deg | -7.75 + 0.78j | 5.44 dB | 8.79 dB | +0.13 dB | -0.34 dBm | -0.34 dBm |
| fast_hot | 5 | 9.30 dB, -14.6 deg | -4.63 + 0.76j | 5.44 dB | 9.12 dB | +0.17 dB | 2.00 dBm | 2.00 dBm |

The core alone reads 0.13 to 0.18 dB above the whole amplifier. In the whole amplifier the
bias pins are decoupled but not quiet: at tt they carry 2 to 4 % of the pad voltage at
2.44 GHz (VG_CG 3.8 %, VB_CS 4.2 %, VB_CSN 2.9 %, VB_BLD 2.1 %, one .ac of the S3 deck),
where the block runs hold them ideal. Against the .ac gain, the tones at tt compress by
0.073 dB at -20 dBm and 0.902 dB at -10 dBm, and the fitted cubic gives 0.076 and 0.903 dB.

The planted circuit fault tests/faults/cs_diode_doubled.patch draws the CS bias diode MDCN
with two fingers: the CS stage runs at 0.86 mA instead of 1.49 mA, the model bench's nf_db
moves from 4.85 to 5.22 dB at tt and from 5.44 to 5.81 dB at fast_hot, its gain_db from
9.87 to 8.75 dB, and the nf row fails (a scratch copy, rf and model at tt and fast_hot, and
rf_schematic at tt).

## Linearity

The model is a pure cubic, so its IM3 rises 3 dB per dB and the IIP3 is the same at every
level. Compression from the cubic gives the P1dB.

<!-- linearity table: written by tcl/linearity.tcl -->
Run M1: `make linearity` (2026-12-24, model fitted on the extracted core).

| corner | code | small-signal gain | gain at -20 dBm | gain at -10 dBm | P1dB (input) | IIP3 at -30 dBm | IIP3 at -20 dBm |
|---|---|---|---|---|---|---|---|
| tt | 12 | 9.78 dB | 9.70 dB | 8.97 dB | -9.2 dBm | 0.5 dBm | 0.5 dBm |
| slow_cold | 18 | 9.91 dB | 9.77 dB | 8.41 dB | -11.7 dBm | -2.0 dBm | -2.0 dBm |
| slow_hot | 17 | 9.41 dB | 9.30 dB | 8.24 dB | -10.7 dBm | -1.0 dBm | -1.0 dBm |
| fast_hot | 7 | 9.32 dB | 9.27 dB | 8.79 dB | -7.4 dBm | 2.3 dBm | 2.3 dBm |
<!-- end of linearity table -->

## One trim at test

The code is found at 27 C and 1.2 V on the corner's own process and resistor models and held
at the corner (rf_held, run S4, extracted core). The codes found at each corner are 12, 18,
17 and 7 at tt, slow_cold, slow_hot and fast_hot; the held codes at the three other
corners are 17, 17 and 8. Held, Re(Zin) reads 46.8, 45.9 and 45.4 ohm, NF 4.30, 5.37 and
5.41 dB, balance -0.06, -0.01 and -0.70 dB. The datasheet gives the whole table (run D2).
No code-offset table against temperature is needed.

## Bias wiring

layout/bias_lines.tcl holds the three bias lines from the core's edge to the gate bars;
tcl/wires.tcl sums their resistance with the kit's high-corner sheet and via figures
(Magic's extraction rules) and rf_wires puts it between the bias generator and the core.
Run S4: VB_CS 6.9 ohm, VG_CG 8.1 ohm, VB_BLD 5.3 ohm. With them, NF moves by at most
0.012 dB and the balance by at most 0.02 dB at any corner against the rf rows; the trim
lands on the same codes. Before the gate-bar MIMs, 60 to 79 ohm of 0.4 um Metal4 took NF to
5.85 dB at the hot corners (failure 31).

## Wire resistance on the RF path

The capacitance-only extraction is the sign-off's; signoff/lentacal_rc.toml runs the rf
rows on the RC extraction as rows of the project's own (run P1): NF 4.88, 4.40, 5.50 and
5.51 dB, Re(Zin) 45.6 to 46.1 ohm, balance -0.48, -0.08, and -0.92 dB at fast_hot. Against
run S4 the wiring adds 0.06 to 0.13 dB of NF and moves the balance by up to -0.3 dB. The
RF nets' series resistance after the redraw (failure 33): X 0.65 ohm to the M_CG sources
(9.3 ohm before), VG_CG 4.1 ohm to the gates, CGD 1.4 ohm from M_CG to C_A, CSD 5.1 and
2.3 ohm from M_CSN and M_CSP to C_B, GN 4.1 ohm, GP 1.9 ohm.

## Gate resistance and rfmode

The rows run the kit's MOS models at rfmode = 0. Run R1 switched rfmode = 1 (the kit's RF
card: NQS, a gate sheet of 3 ohm/sq for NMOS and 20 ohm/sq for PMOS, rgo of 40 and 22 ohm,
bulk, well and junction networks, shifted capacitances) on the five RF devices:

| case | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| rfmode = 0, NF / code / balance | 4.82 dB / 15 / -0.11 dB | 4.35 dB / 24 / +0.30 dB | 5.43 dB / 14 / +0.24 dB | 5.40 dB / 7 / -0.76 dB |
| rfmode = 1 on all five | 5.97 dB / 18 / -0.49 dB | 5.37 dB / 29 / -0.06 dB | 6.57 dB / 16 / -0.31 dB | 6.68 dB / 9 / -1.15 dB |
| rfmode = 1, rgo = 0 | 5.40 dB / 15 / -0.35 dB | 4.83 dB / 25 / +0.03 dB | 6.03 dB / 15 / -0.10 dB | 6.09 dB / 7 / -0.93 dB |

One device at a time at tt, NF reads 4.86 dB (M_CG, whose RF card also takes 47 fF off
RFIN and moves the code to 22), 5.10 dB (M_SRC), 4.93 dB (M_BLD), 5.33 dB (M_CSN) and
5.06 dB (M_CSP). At 2.44 GHz a 48/0.13 um NMOS of 24 fingers shows 44.4 ohm in series with
its gate at rfmode = 1 (4.4 ohm with rgo = 0) against 2.1 ohm at rfmode = 0: rgo is not
divided by the finger count. The plan had estimated 0.02 to 0.05 dB. It stays open in
signoff/pending (rfmode): the extracted netlists do not carry rfmode, and whether the kit's
RF card holds for devices of 24 to 36 fingers is not settled here.

## R1 and RV over temperature

benches/resistors.sp (run D2, tt): an R1 unit (2 x 1.5 um) reads 229.0, 228.8 and 229.1 ohm
at -20, 27 and 85 C, 16.0, 15.3 and 14.4 % of it contact; RV (0.5 x 104 um) reads 52.58,
52.95 and 53.54 kohm, 0.3 % contact. The contacts' -950 ppm/K cancels the sheet's
+170 ppm/K in R1 but not in RV, so R1/RV falls 1.8 % from -20 to 85 C. rf_schematic at tt
with the code trimmed at each temperature (before K3) read the R1 drop 0.427 V at -20 C and
0.472 V at 85 C: the bleed diode's V_SG and the trimmed currents move it, and the ratio's
drift takes about 8 mV off the rise.

## Design failures, causes and fixes

1. **CG gate not at AC ground** (first circuit). The replica diode left the CG gate at
   ~1 kohm. Fix: cap_cmim on VG_CG, VB_CS and VB_BLD in lentacal_bias.
2. **Bleed and M_SRC in triode** (first circuit). Fixed then by sizes; at 1.08 V the stack
   still did not fit (failure 13).
3. **Current-source noise.** Undegenerated, M_SRC and M_BLD gave 0.55 and 0.45 of F.
   Fix: rppd source degeneration; M_SRC and RSRC now 0.41, the bleed and RBLD 0.50 (N1).
4. **Gain under the plan, capacitance line.** See "Gain" below.
5. **Output balance under mismatch** (first circuit): R1 raised from 3 to 4 units then.
6. **Figures cut by ngspice's messages.** ngspice runs under `stdbuf -oL` and every
   expected figure must be read once (tcl/measure.tcl).
7. **Bias generator.** Without the MN3/MN4 cascode I_core moved ~10 % over 1.08 to 1.32 V.
8. **OUTN drew DC** (plan review S1). R2 returns through its own capacitors, R3 and R4
   are the outputs' only DC paths (rows out_dc_p, out_dc_n).
9. **Codes off-centre, trim span too narrow** (plan review D8). The law (26 + code)/40
   spanned 1.77 inside four codes from each end. Fix: (12 + code), 2.44 inside the same
   margins; codes 5 to 25 at the corners.
10. **Start-up threshold.** The new law puts the lowest live current at 1.05 mA (slow_cold,
    code 0), at the old 1 mA threshold. Fix: 0.3 mA.
11. **IREF not start-up only** (D4). The 1:1 shunt let IREF above ~12 uA inject at
    slow_cold. Fix: shunt four times MN1 (row iref_shift).
12. **VG_CG replica drop** (D1). 0.14 V of drop put X at 0.26 V at slow_cold. Fix:
    RREP cut to ~0.05 V; M_SRC at L = 0.3 um (80 um in 32 fingers) for a lower Vdsat.
13. **The CG stack at 1.08 V** (D1). With the replica drop cut, M_SRC saturates at
    slow_cold and is within 15 mV at slow_hot; M_CG at fast_hot is within 21 mV. The
    stack table above holds the figures.
14. **CGD from a difference of mirrors** (D2). Fix: RV (rppd 0.5 x 104 um) across the
    bleed's bias diode, whose sink is two units of M_SRC on VB_CS; the core's R1 then
    carries 16 V_SG/RV, a resistor ratio times the diode's V_SG, not a difference of two
    trimmed currents.
15. **The bleed mirror's own error.** The bleed diode sits at its V_SG (~0.83 V) and M_BLD
    at ~0.47 V, so the mirror's channel-length error scales with the bleed current and
    with it the code: the bias bench gives the core's R1 current 185, 343 and 749 uA at
    codes 0, 14 and 31 (tt, run S2). At the codes that the corners find (5 to 25) the R1
    drop is 0.47 to 0.48 V except at slow_hot (failure 16). Not mended: a diode with its
    drain lowered by a resistor flattened it on a scratch copy (230, 257 and 363 uA)
    but needs the sink's headroom that failure 16 lacks.
16. **The bleed sink in triode at slow_hot.** VB_BLD is 0.21 V at slow_hot, under the
    ~0.3 V that the degenerated M_SRC units need: margin_bsk_v -110 mV, the sink carries
    less, the bleed less, R1 more, and the R1 drop reaches 0.62 V, which takes M_CG out
    of saturation (-68 mV). Attempt E7 replaced the sink by its own trimmed legs into a
    1 um-long NMOS mirror (vdss ~0.1 V): slow_hot rose to 9.19 dB extracted, but the R1
    drop fell to 0.41 V at fast_hot, the bleed went 54 mV into triode there, the balance
    read -1.19 dB and NF 5.55 dB. Not kept; open in signoff/pending.
17. **The CS current follows the supply.** CSD = VDD - V_SG(M_CSP) moves 0.33 to 0.68 V
    over the corners while the bias diode MDCN sits at its V_GS; at L = 0.13 um the
    current rises ~20 % per 0.3 V, so gm_CS/gm_CG is 1.50 at slow_hot and 1.67 at fast_hot
    although the trim holds gm_CG. The balance spreads 1.25 dB over the corners (slow_cold
    +0.35, fast_hot -0.90 dB extracted). Fixed only in part: the CS is sized to centre it
    (7.0 um PMOS fingers in the VB_CSN legs), its bias diode is one 2 um finger of M_CSN
    for matching.
18. **MIM.g.** The kit's deck allows at most 5625 um2 per MIM; C_IN (100 x 100 um), the
    decoupling and CR2 broke it. Fix: C_IN is one 75 x 75 um MIM (8.4 pF), the decoupling
    eight, CR2 two. C_IN's smaller bottom plate (50 fF instead of 87 fF) pays for its
    larger reactance.
19. **Wire loads underestimated.** The first estimates (X 30 fF, GN and GP 8 fF, CGD 15 fF)
    were a third to a quarter of what the first drawn core extracted (X 90 fF, GN and GP
    31 fF). A capacitance at GN or GP loads X through the 1.5 pF couplings. Fix: the
    estimates follow the extraction, and the layout moved X, GN, GP inward (X 72 fF).
20. **Wire loads are ideal elements to LVS.** Fix: the drawn leaf cells hold devices
    only; the schematic runs include spice/lentacal_core_est.spice, the same hierarchy
    with the estimates at RFIN, X, CGD, CSD, OUTP and OUTN (GN and GP are inside
    lentacal_cs and have no estimate).
21. **NF at slow_hot over the limit on the extracted core** (5.52 dB). Fix: RBLD and RDBL
    doubled (1 um x 2.8 um units), which took 0.08 dB off the bleed's share, and R1 raised
    from 5 to 6 units with RV lengthened to keep its drop (5.44 dB).
22. **Layout** (first drawn core): a guard-ring tie drawn with end extension shorted every
    gate to VSS; a rerun loaded the saved cell and doubled the placements; the resistor
    generator's default M2 heads shorted R1; gate bars within 0.1 um of the source/drain
    vias broke M2.b; the two VSS rails were joined only through the substrate, which LVS
    reports as a resistor fed through the substrate; `80/32` in Tcl is integer division
    and drew M_SRC 64 um wide; via anchors at the wrong finger end opened every source.
    Each was mended in layout/lentacal_core.tcl.
23. **IIP3 of the linearity sweep 3.4 dB high** (first `make linearity`). The small-signal
    line took the sweep's gain column, which is the voltage gain from the pad, where the
    power gain from the available input to the 300 ohm output was needed. Fix: the line
    starts from pout - pin at the lowest level; the sweep test in tests/fit.test has unequal
    voltage and power gains, so the old reading fails it.
24. **The model in Icarus Verilog 13.** A string parameter given a concatenation stopped
    elaboration with an internal error, `case` on a string compared wrongly at run time,
    and unpacked array parameters are not supported. Fix: untyped string parameters, an
    if-else chain on the keys and a string array variable for the key list.
25. **The model stuck waiting.** The first measuring top waited for the model's `ready`
    while the clock ran, so a model that never read its file hung the run. Fix: `ready` is
    checked 1 ns after start and a missing one stops the run with a message.

26. **One trim at test did not hold over temperature** (plan review T1). The constant-gm
    core of 2 um devices made the gm of long devices constant, so its current rose ~60 %
    from -20 to 85 C, while the 0.13 um M_CG needs far less: on the same ss die the trim
    found code 24 cold and 14 hot, and code 18 found at 27 C and 1.2 V, held at slow_hot,
    gave Re(Zin) 42.9 ohm and NF 5.51 dB (rf_held, before the fix). Fix: the core's own
    devices are 0.13 um like M_CG, at its current density, self-cascoded (attempts K1 to K3
    below); the codes at slow_cold and slow_hot are now 18 and 17.
27. **A stacked cascode at 1.08 V** (attempt K1). 0.13 um MN1 and MN2 under the old stacked
    cascode put node A near 1.0 V at 1.08 V, so MP2 and MN4 went into triode. Fix: the
    cascodes take the core's own gate voltage (self-cascode).
28. **Mismatch of a short-channel core** (attempt K2). With K = 4 and a 1 um MN1 the core
    current's sigma was 17 %: 30 samples spread the codes 10 to 31 at slow_cold, three at
    the top code. The kit's mismatch model draws a fixed length spread on every device, so
    width alone buys little at 0.13 um. Fix: K = 16, a 2 um MN1 and twice the core current
    (sigma 6.3 %).
29. **The supply ramp started the new core on its own.** Without IREF the 0.13 um core
    started from the ramp at tt, slow_hot and fast_hot, so the planted start-up fault was
    no longer caught there. Fix: 1 pF (CVN) on VN. Leakage still starts it at fast_hot
    within about 1 us with the fault applied; the startup row catches the fault at the
    other corners.
30. **Slow pass gates behind larger CS legs** (attempt C1). Four times the leg current on
    the shared trim pass gates took start-up to 7.3 us (9.3 us with IREF late) and
    trim_step_up to 0.936: the weak pass gates at slow_cold charge four times the gate area.
    Fix: the CS legs' gates sit on VPB and each bit leg is switched at its drain (MSN0..4),
    and the legs are 1 um long.
31. **The bias lines' resistance** (plan review T2). 0.4 um Metal4 from the core's edge to
    the gate bars of M_SRC, M_CG and M_BLD, 60 to 79 ohm, was the only path to the bias
    generator's decoupling, and the capacitance-only extraction dropped it. Fix: 2.65 pF
    MIMs on VG_CG, VB_CS and VB_BLD beside the gate bars (in the place of one supply MIM),
    the lines 4 um wide on Metal4, Metal5 and TopMetal1. The rf_wires bench puts the drawn
    resistance back between the bias and the core.
32. **Supply drops inside the core.** An RC extraction showed VDD 43 mV low and VSS 30 mV
    high at tt, mostly through single via1 cuts on the resistor heads and small stacks on
    the CS sources. Fix: rows of vias on every resistor head, wide source straps, VDD on
    8 um TopMetal2 and VSS on 9 um TopMetal1 (10 and 9.5 mV left).
33. **Wire resistance on the RF path.** The same RC extraction read untrimmed Re(Zin)
    52.6 ohm against 45.6 ohm, code 30 at tt, NF 6.20 dB at slow_hot and balance -2.61 dB
    at fast_hot: X had 9.3 ohm from C_IN to the M_CG sources (one via2 cut a column), CGD
    12.7 ohm to C_A, R2's wiring 50 ohm on its 195 ohm. Fix: via arrays on every column,
    X and CGD on TopMetal1 bars straight into C_IN and C_A, R2 and R1 cut through (X
    0.65 ohm). The capacitance added on X, GN and GP costs 0.08 to 0.20 dB of gain on
    the capacitance-only extraction. signoff/lentacal_rc.toml now judges the rf rows on the
    RC extraction.
34. **The core row's capacitance read 24 fF high.** benches/core.sp held VB_BLD at the old
    bleed's 0.831 V below VDD (13.5 fF) and read RFIN against an ideal VSS, where the rf
    bench reads it through the downbonds (22 fF). Fix: the bench takes the bias generator's
    outputs and the downbonds of benches/env.sp.
35. **The trim procedure's default target.** ::trim::search aimed at 50 ohm unless given
    -target, and every bench passed -target 46, so the procedure as shipped was not the one
    signed off. Called without options it found code 3 at fast_hot: 50.0 ohm, NF 5.61 dB,
    gain 8.07 dB (run F1). Fix: the default target is 46 ohm and the benches call the
    procedure without options. Code 7 at fast_hot, 46.2 ohm, NF 5.44 dB, gain 9.22 dB, and
    code 12 at tt, as in run S4 (F1).

## Gain

The gain row (at least 10 dB at every corner, extracted) and the function rows are not
met. Best figures, run S2: 9.69 dB at tt, 9.86 dB at slow_cold, 8.79 dB at slow_hot and
9.12 dB at fast_hot on the extracted core; the tone transient agrees within 0.01 dB.

The gain is 2 gm_CG |Z_mixer| times the share of the CG current that reaches the mixer
(|Y_mixer path| / |Y(CGD)|) times v(X)/v(RFIN). gm_CG is set by the match against the
capacitance at RFIN: 650 to 690 fF allow 14 to 16.3 mS at 46 ohm. At CGD the mixer path
(6.7 mS, ~130 fF) shares the current with about 2 mS (R1 0.7, the CG's own output
conductance ~0.7, the bleed, R3) and 110 fF of drains plus 57 fF of wiring: the share is
0.70 (-3.1 dB). With 146 ohm of mixer, 2 x 16.3 mS x 146 ohm is 13.5 dB, less 3.1 dB at
CGD and 0.3 dB at C_IN, 10.1 dB at best; slow_hot loses 1 dB more to the stack (failure
16). 10 dB at slow_hot needs about 1.2 dB: the other conductance and capacitance at CGD
halved (a cascode does not fit 1.08 V, and the kit has no inductor model), or 100 fF less
at RFIN (the pad and C_IN's plate alone are 155 fF).

| attempt | change | result |
|---|---|---|
| E1 | M_CG 120 um at ~1.15 mA, R1 current from an untrimmed leg | capacitance at RFIN 619 fF, CGD 350 fF in all; 10.19 dB tt, 9.30 dB slow_hot (schematic, first wire estimates) |
| E2 | R1 current from I_core (untrimmed), M_CG 90 um | the R1 drop follows I_core: 0.38 V slow_cold, 0.55 V slow_hot; M_CG into triode at slow_hot; 9.26 dB slow_hot |
| E3 | R1 current as V_SG/RV, replica drop 0.05 V, CS 48/48 um | 10.28 dB tt, 9.65 dB slow_hot with the first estimates; 9.40 and 8.78 dB with estimates from the first extraction |
| E4 | trim target 47 to 46 ohm | +0.17 dB |
| E5 | R1 8 units, RV scaled | R1 drop up 0.05 V, M_CG margins negative at slow_hot and fast_hot; 8.68 dB slow_hot |
| E6 | two diodes clamping VG_CG at fast, hot corners | +0.3 dB at fast_hot; NF at slow_hot 5.58 to 5.67 dB |
| E7 | bleed sink on its own trimmed legs (failure 16), extracted | 9.19 dB slow_hot; bleed in triode, -1.19 dB balance and 5.55 dB NF at fast_hot |

## Attempts on the plan's open budgets

Runs B1 to B3 and H1 to H2 are scratch copies of the tree with lentacal_bias changed
(the drawn core untouched), `signoff sim ... rf` (extracted) and `rf_schematic` at the four
corners, 2026-12-24; none is kept in the repository. Figures are balance, NF and gain.

Balance over the corners (plan: 0.3 dB nominal, 0.4 dB at 3 sigma). The first attempt,
a CS bias diode of four fingers, is under Balance above.

| attempt | change | extracted, tt / slow_cold / slow_hot / fast_hot | result |
|---|---|---|---|
| B1 | a replica of the CS inverter (6 um devices, self-biased like M_CSP and M_CSN) whose drain sits at CSD sets VB_CSN through a loop, so the CS current is a copy of a trimmed current at the CS stage's own Vds | -0.14, +0.35, -0.25, -0.77 dB | the CS current follows the CG current within 1 % at tt, yet gm_CS/gm_CG still rises 12 % from slow_cold to fast_hot: the drain voltage of the bias diode is the smaller part of failure 17 |
| B2 | a trim law of its own for the CS legs, I_unit (7 + 1.28 code) to (10 + 1.1 code) | best balance +0.01, +0.19, -0.13, -0.17 dB | meets 0.3 dB at every corner, but NF at fast_hot reads 5.55 dB and the gain falls 0.22 dB; each 0.1 dB of balance at fast_hot costs 0.015 dB of NF there, where 0.06 dB is left |
| B3 | B2's law at (9.6 + 1.19 code), and the same at four times the current into a four-finger MDCN | -0.16, +0.17, -0.30, -0.64 dB, NF 5.48 dB at fast_hot; sigma 0.30 dB, and 0.134 dB with the larger diode | every row met with the first, but fast_hot stays 0.34 dB outside the budget and sigma is unchanged; the second meets 3 sigma (0.40 dB) but start-up takes 7.3 us and trim_step_up reads 0.936 |

The spread is in gm/I over process and temperature rather than supply: at fast_hot M_CG is
21 mV into triode and the CG path is weak, which the CS bias cannot make up without NF.

Bleed sink headroom, stack margins and the NF crossing. The first two attempts are
failure 15's lowered diode and E7 (failure 16). Any device on VB_CS needs about
VB_CS - Vth, 0.32 V at slow_hot, of drain voltage, and the drawn M_BLD fixes the sink's
drain at VB_BLD = 0.21 V there, so the sink must take its gate from elsewhere.

| attempt | change | rf_schematic at slow_hot (fast_hot) | result |
|---|---|---|---|
| H1 | RBSK removed; a replica of one M_SRC unit with its drain near X, copied by a PMOS mirror into a 1 um-long NMOS diode that drives MBSK (40 um, 1 um) | sink +19 mV, R1 drop 0.56 V, M_CG -17 mV, 9.21 dB; fast_hot NF 5.61 dB, balance -1.77 dB | the NMOS mirror's diode sits at Vds = Vgs and MBSK at VB_BLD, and the short output resistance leaves the sink ratio at 0.93 to 1.11 over the corners |
| H2 | H1's replica, its copy MNK held at VB_BLD by a small error amplifier driving the sink gate, MBSK a 2:1 copy of MNK at the same Vds, RV 83 um | sink +37 mV, R1 drop 0.50 V, M_CG +41 mV, M_SRC 0 mV, 9.34 dB (extracted 9.19 dB, NF 5.48 dB); fast_hot M_CG -7 mV; crossing ss, bcs, 85 C NF 5.58 dB | the sink is in saturation at every corner and crossing run, +0.40 dB at slow_hot; not kept: it adds a feedback loop that needs its own stability proof, a second DC solution with both sinks in triode appeared during sizing and is avoided only by an offset, NF at slow_hot keeps 0.02 dB, and the gain row still fails |

At fast_hot the M_CG and M_BLD margins add to about 5 mV whatever the R1 drop, so no bias
change gives both devices 50 mV there; at slow_hot M_SRC stays at 0 mV in every attempt.

## Attempts on the third round's findings

Runs K1 to K3 (the bias core's temperature law) and C1 to C5 (the CS legs) are scratch
copies of the tree with lentacal_bias changed, `signoff sim ... rf rf_held` on the
extracted core at the four corners, the start-up decks, and 30 samples where the line says
so, 2026-12-24. K3 and C5 are in the tree; the others are not kept.

One trim at test (T1). Codes found at tt / slow_cold / slow_hot / fast_hot; held is the code
found at 27 C and 1.2 V, run at slow_cold, slow_hot and fast_hot.

| attempt | change | codes | held: Re(Zin), NF, balance | result |
|---|---|---|---|---|
| before | 2 um core, K = 4 | 13 / 24 / 14 / 5 | 49.3 ohm, 4.39 dB; 42.9 ohm, 5.51 dB; 43.2 ohm, 5.40 dB | the held rows fail at slow_hot and fast_hot |
| K1 | MN1, MN2 at 0.13 um (0.85 and 3.4 um, K = 4) in the old stacked cascode | 11 / 26 / 19 / 7 | 50.9 ohm, 4.42 dB, +0.29 dB; 47.5 ohm, 5.43 dB, +0.48 dB; 45.8 ohm, 5.43 dB, -0.45 dB | node A near 1.0 V at 1.08 V, MP2 and MN4 in triode (failure 27) |
| K2 | self-cascoded core, K = 4, MN1 1 um | 13 / 19 / 18 / 8 | 46.7 ohm, 4.35 dB, +0.49 dB; 46.3 ohm, 5.43 dB, +0.47 dB; 46.1 ohm, 5.44 dB, -0.44 dB | the law holds, but the core current's sigma is 17 % (failure 28) |
| K3, kept | K = 16, MN1 2 um at 18.5 uA/um, MN4 twice MN3, twice the core current, CVN 1 pF | 13 / 19 / 18 / 8 | 46.9 ohm, 4.35 dB, +0.48 dB; 46.0 ohm, 5.43 dB, +0.47 dB; 45.4 ohm, 5.43 dB, -0.46 dB | sigma 6.3 %; codes -20 / 27 / 85 C: 19 / 19 / 18 at ss, 13 / 13 / 13 at tt, 8 / 8 / 8 at ff |

Balance at every corner and under mismatch (T3), on the tree before K3 (codes 13 / 24 / 14 / 5);
balance at tt / slow_cold / slow_hot / fast_hot, nominal.

| attempt | change | balance | result |
|---|---|---|---|
| before | CS legs on the CG law, one 2 um diode finger | -0.07, +0.37, +0.29, -0.67 dB | fast_hot 30 samples -1.29 to -0.13 dB, 5 outside; NF to 5.53 dB |
| C1 | B3's law (10.3 + 1.18 code), a four-finger diode, legs four times wider at L 2u on the trim pass gates | -0.19, +0.12, +0.20, -0.53 dB | start-up 7.3 us, 9.3 us with IREF late, trim_step_up 0.936 (failure 30) |
| C2 | legs at L 1u, still on the pass gates | -0.18, +0.16, +0.18, -0.51 dB | start-up late 4.81 us; fast_hot samples -0.91 to -0.14 dB, NF to 5.53 dB, 5 of 30 out |
| C3 | legs on VPB, switched at the drain (MSN0..4), four-finger diode | | start-up 1.55 us, late 3.59 us; fast_hot NF to 5.54 dB, 5 of 30 out |
| C4 | an eight-finger diode, as one device or as four | | fast_hot sigma 0.166 and 0.149 dB over 100 samples against 0.184 dB with four fingers; IREF 5 uA late start-up 5.03 us |
| C5, kept | six fingers in three devices (MDCN0..2), legs scaled, law I_f (38 + 6 code) | -0.33, -0.05, +0.09, -0.41 dB | fast_hot sigma 0.157 dB over 100 samples, none out; NF at fast_hot 5.45 dB, over the plan's 5.4 dB |

A CS diode at L 0.2 to 0.39 um made the spread of I_CS/I_CG over the corners 1.6 times
worse. With the diode width set at each corner to hold I_CS/I_CG at 0.98 (a test, not a
design), fast_hot still read -0.40 dB on the schematic: what remains is the gm/I of the two
stages at fast_hot, which the CS bias cannot follow without NF. The crossings with wcs
passives at ff read worse with C5's steeper law than with the old one (-1.46 against
-1.00 dB at 1.32 V, 85 C), because the supply, not the code, moves the CS current there.

The fast_hot samples after K3 and C5 were merged (run S4: 2 of 30 outside 1 dB, one at
5.502 dB of NF) had five more attempts, V1 to V5, on a scratch copy of the S4 tree (rf at
the four corners, 30 samples at fast_hot, the start-up decks), 2026-12-24. None is merged
in this tree; V5 is the candidate for the next change.

| attempt | change (each adds to the one before) | nominal balance, tt / slow_cold / slow_hot / fast_hot | fast_hot, 30 samples | result |
|---|---|---|---|---|
| V1 | MDCS as four units of M_SRC, VB_CS legs four times the current at L 1u | -0.69, -0.39, -0.19, -0.90 dB | -1.36 to -0.61 dB, NF to 5.457 dB | the codes rose 1 to 3 and the CS law went off centre |
| V2 | CS law I_f (45 + 5 code), MDCN as six 2 um devices | -0.14, +0.17, +0.23, -0.52 dB | -0.82 to -0.34 dB, NF to 5.498 dB | fast_hot nominal just outside 0.5 dB |
| V3 | the bleed's mirror four times | -0.14, +0.17, +0.24, -0.53 dB | -0.82 to -0.23 dB, NF to 5.491 dB | the start-up decks found no live operating point at slow_cold, code 31, IREF 20 uA |
| V4 | the bleed's mirror twice, MDCN doubled, CS legs 7.35u/0.7u, switches doubled | -0.02, +0.37, +0.30, -0.47 dB | -0.79 to -0.21 dB, NF to 5.490 dB | every row met |
| V5 | CS legs 7.4u | -0.05, +0.34, +0.28, -0.49 dB | -0.81 to -0.24 dB (sigma 0.114 dB), NF to 5.486 dB | every row met; gain 0.08 to 0.14 dB lower and nominal NF 5.465 dB at fast_hot, supply current 0.6 mA higher |

## Where the cells differ from the plan

- C_IN is 8.4 pF, not ~15 pF (failure 18).
- gm_CS is 20 to 24 mS, not 25 to 30 mS: it is set by the output balance and the
  capacitance at RFIN.
- R1 carries 16 V_SG/RV rather than a V/R current on an R1 unit; RV is a narrow rppd of
  the same sheet, not a unit of the array.
- R3 and R4 (~10 kohm DC returns) are narrow rppd outside the array.
- The lag cap at CSD is not placed: the phase is -0.9 to -5.1 deg at the corners (run S2),
  well inside 10 deg.
