# lentacal datasheet

lentacal is a low-noise transconductance amplifier for the 2.4 GHz receiver of a wearable
SoC, on IHP SG13G2 with sg13_lv devices. It takes the antenna at the die pad, matches it to
50 ohm and drives a passive mixer differentially. A common-gate (CG) device sets the match.
Its channel noise appears in phase at both outputs and is cancelled by an AC-coupled
complementary common-source (CS) stage that senses the same input. A constant-gm bias
generator with a 5-bit current trim holds Re(Zin) on target against process, supply,
temperature and resistor spread. The supply is 1.08 to 1.32 V and the junction range is
-20 to 85 C.

## Block diagram

```
                      VDD ─────────────┬──────────────┬──────────────────┐
                                      R1 (6 rppd units)  M_BLD (PMOS bleed, VB_BLD)
  50 Ω ─ 1 nH ─┬─ RFIN ─ C_IN ─ X ─┬─ M_CG ───── CGD ─ C_A ─ OUTP ─┬─ R3 ─ VSS
   (bond,Q 20) │   8.4 pF          │  (gate VG_CG)                 mixer 150 Ω ∥ 100 fF
            C_pad 100 fF         M_SRC (VB_CS)       ┌─ M_CSP (gp: rhigh from CSD)
             (Q 20)                │          X ─ C_CP ─┤      │
                                  R_SRC       X ─ C_CN ─┼─ M_CSN (gn: rhigh from VB_CSN)
                                   │                    └─ CSD ─ C_B ─ OUTN ─┬─ R4 ─ VSS
                                  VSS                                        ├─ R2 ─ C_R2 ─ VSS
                                                                        mixer 150 Ω ∥ 100 fF
  IREF, TRIM[4:0] ─► lentacal_bias ─► VG_CG, VB_CS, VB_BLD, VB_CSN
```

| block | cell | contents |
|---|---|---|
| bias | lentacal_bias | constant-gm core with start-up, 5-bit binary-weighted trim of I_unit (12 + code), the VG_CG replica, the bleed and CS bias legs, decoupling |
| CG stage | lentacal_cg | C_IN, M_CG, the degenerated current source M_SRC and R_SRC, the degenerated PMOS bleed M_BLD |
| CS stage | lentacal_cs | coupling capacitors C_CP and C_CN, the complementary inverter M_CSP and M_CSN, rhigh gate bias |
| load | lentacal_load | the common-centroid rppd array R1 and R2, output coupling C_A and C_B, DC returns R3 and R4, supply decoupling |

The signal core (lentacal_core) holds the CG stage, the CS stage and the load, and is drawn
in Magic. The bias generator stays on its schematic.

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground, through the paddle downbonds (0.2 nH and 0.1 ohm in every bench) |
| RFIN | analog in | the die pad. DC-blocked on die by C_IN (8.4 pF), so the antenna may be DC-grounded |
| OUTP | analog out | CG side, in phase with RFIN. AC-coupled current into the mixer, with a ~10 kohm DC return to VSS |
| OUTN | analog out | CS side. AC-coupled as OUTP |
| IREF | analog in | 5 to 20 uA sourced into the pin, 10 uA nominal. It may arrive up to 2 us after the supply reaches 90 % |
| TRIM0 to TRIM4 | digital in | static CMOS levels, code = sum of TRIMn 2^n, from the SoC's trim register |

The outputs' common mode is set by the mixer and may lie anywhere from 0 to 0.7 V. At 0.6 V
each output draws at most 66 uA from the mixer through its DC return (run S4).

There is no logic in lentacal: the trim pins are static levels that the SoC's register
drives, so the logic items of the specification (a bench around the model, the reset test,
the OpenROAD flow and the logic fault) do not apply.

## Electrical characteristics

Conditions: 50 ohm source at 290 K through a 1 nH bond wire (Q 20) and a 100 fF pad (Q 20),
VDD through 1 nH and 0.5 ohm and VSS through 0.2 nH and 0.1 ohm of paddle downbonds to the
source's ground, mixer load of 150 ohm and 100 fF a side, IREF 10 uA, trim code from the
trim procedure at each corner. Min and max are taken over the four corners (or the 30 mismatch samples where
the row says so), and typ is tt.

| corner | process | VDD | temperature | rppd, rhigh, MIM |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -20 C | wcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

The runs are listed in doc/design-notes.md (Runs). "Extracted" rows run the signal core from its Magic extraction (capacitance only) with the
bias generator on its schematic. "Schematic" rows run every block from its schematic with
estimated wire loads. "Model" rows come from the SystemVerilog model fitted at the corner.

<!-- characteristics: written by tcl/datasheet.tcl -->
Run S4: `signoff run signoff/lentacal.toml` (2026-12-24); the curves and the tables below it are from run D2 (`make datasheet`).

| parameter | min | typ | max | limit | source |
|---|---|---|---|---|---|
| noise figure at 2.44 GHz | 4.3 dB | 4.8 dB | 5.44 dB | <= 5.5 dB | extracted, S4 |
| noise figure at 2.44 GHz, tt (stretch) | 4.8 dB | 4.8 dB | 4.8 dB | <= 4.0 dB | extracted, S4 |
| S11, 2.40 to 2.48 GHz, worst | -16 dB | -15.3 dB | -14.3 dB | <= -8 dB | extracted, S4 |
| voltage gain, die pad to mixer, 2.44 GHz | 9.22 dB | 9.69 dB | 9.82 dB | >= 10 dB | extracted, S4 |
| gain of a -30 dBm tone, transient | 9.21 dB | 9.68 dB | 9.81 dB | >= 10 dB | extracted, S4 |
| output amplitude balance | -0.616 dB | -0.337 dB | -0.00808 dB | -1 to 1 dB | extracted, S4 |
| output phase balance | -5.83 deg | -5.04 deg | -4.08 deg | -10 to 10 deg | extracted, S4 |
| amplitude balance, 30 mismatch samples, tt | -0.739 dB |  | 0.0883 dB | -1 to 1 dB | extracted, S4 |
| phase balance, 30 mismatch samples, tt | -5.43 deg |  | -4.49 deg | -10 to 10 deg | extracted, S4 |
| amplitude balance, 30 mismatch samples at slow_cold, slow_hot, fast_hot | -1.01 dB |  | 0.363 dB | -1 to 1 dB | extracted, S4 |
| phase balance, 30 mismatch samples at slow_cold, slow_hot, fast_hot | -6.23 deg |  | -3.3 deg | -10 to 10 deg | extracted, S4 |
| noise figure, 30 mismatch samples at slow_cold, slow_hot, fast_hot | 4.26 dB |  | 5.5 dB | <= 5.5 dB | extracted, S4 |
| Re(Zin) after trim | 45.9 ohm | 46 ohm | 46.2 ohm | 45 to 55 ohm | extracted, S4 |
| Re(Zin) after trim | 45.9 ohm | 46.3 ohm | 46.3 ohm | 45 to 55 ohm | schematic, S4 |
| Re(Zin), code found at 27 C and 1.2 V held at slow_cold, slow_hot, fast_hot | 45.4 ohm |  | 46.8 ohm | 45 to 55 ohm | extracted, S4 |
| noise figure, held code | 4.3 dB |  | 5.41 dB | <= 5.5 dB | extracted, S4 |
| amplitude balance, held code | -0.703 dB |  | -0.00808 dB | -1 to 1 dB | extracted, S4 |
| phase balance, held code | -5.77 deg |  | -4.03 deg | -10 to 10 deg | extracted, S4 |
| Re(Zin) after trim, drawn bias lines' resistance | 46 ohm | 46.1 ohm | 46.3 ohm | 45 to 55 ohm | extracted, S4 |
| noise figure, drawn bias lines' resistance | 4.31 dB | 4.81 dB | 5.45 dB | <= 5.5 dB | extracted, S4 |
| amplitude balance, drawn bias lines' resistance | -0.63 dB | -0.351 dB | -0.0216 dB | -1 to 1 dB | extracted, S4 |
| phase balance, drawn bias lines' resistance | -5.98 deg | -5.19 deg | -4.22 deg | -10 to 10 deg | extracted, S4 |
| supply current, tt | 3.62 mA | 3.62 mA | 3.62 mA | <= 8 mA | extracted, S4 |
| start-up, 100 ns and 10 us ramps, codes 0 and 31 | 0.321 us |  | 1.26 us | <= 5 us | schematic, S4 |
| start-up with IREF 2 us late | 0.321 us |  | 3.29 us | <= 5 us | schematic, S4 |
| start-up at IREF 5 and 20 uA | 0.321 us |  | 1.56 us | <= 5 us | schematic, S4 |
| start-up at IREF 5 and 20 uA, 2 us late | 0.321 us |  | 3.59 us | <= 5 us | schematic, S4 |
| current after the code steps 0 to 31, against its operating point | 1 | 1 | 1 | 0.98 to 1.02 | schematic, S4 |
| current after the code steps 31 to 0, against its operating point | 1 | 1 | 1 | 0.98 to 1.02 | schematic, S4 |
| core current change, IREF 5 to 20 uA | 4.19e-05 % | 8.53e-05 % | 0.00101 % | <= 1 % | schematic, S4 |
| DC drawn by OUTP from a 0.6 V mixer | 54.5 uA | 60.4 uA | 66.2 uA | <= 100 uA | schematic, S4 |
| DC drawn by OUTN from a 0.6 V mixer | 54.5 uA | 60.4 uA | 66.2 uA | <= 100 uA | schematic, S4 |
| model gain less the transistors' gain, tt | 0.0952 dB | 0.0952 dB | 0.0952 dB | -0.5 to 0.5 dB | model, S4 |
| input IP3 per tone, available power (stretch) | -2.03 dBm | 0.455 dBm | 2.25 dBm | >= -10 dBm | model, S4 |
<!-- end of characteristics -->

The amplitude balance moves with the inductance of the VSS return, so a package with more
than 0.2 nH needs its own run.

The gain row and the transient gain row are under the specification's 10 dB at every
corner and are listed as unmet in signoff/pending, with the attempts made in
doc/design-notes.md. The stretch noise figure at tt is above 4 dB; a stretch row is
printed and gates nothing.

## Typical curves

Curves from run D2 (`make datasheet`) on the extracted core at the code that the trim procedure
finds at each corner. The balance histogram is from the 30 mismatch samples of run S4, and
the output-power curve is from the model (run M1, `make linearity`).

![S11](plots/s11.png)

![noise figure](plots/nf.png)

![gain](plots/gain.png)

![Re(Zin) against code](plots/rezin_code.png)

![balance of the mismatch samples](plots/balance_samples.png)

![output against input power](plots/pout_pin.png)

## Linearity

The model's cubic is fitted from transient tones at -30, -20, -15 and -10 dBm available
power on the extracted core. The two-tone IIP3 and the 1 dB compression point from
`make linearity` (run M1, model):

<!-- linearity: written by tcl/datasheet.tcl -->
| corner | P1dB, input | IIP3, input per tone |
|---|---|---|
| tt | -9.2 dBm | 0.5 dBm |
| slow_cold | -11.7 dBm | -2.0 dBm |
| slow_hot | -10.7 dBm | -1.0 dBm |
| fast_hot | -7.4 dBm | 2.2 dBm |
<!-- end of linearity -->

## Trim procedure

The trim sets every current of the CG bias to I_unit (12 + code), and the CS legs to a law
of their own, I_f (38 + 6 code). <!-- step: written by tcl/datasheet.tcl -->
Re(Zin) falls by 0.24 to 1.01 ohm a code over codes 4 to 27 at the four corners (run D2, extracted core).<!-- end of step --> tcl/trim.tcl holds the procedure (::trim::search), which takes a command
that returns Re(Zin) at a given code. Its defaults are the target below and the window of
45 to 55 ohm, and every bench that needs a code calls it without options on the netlist
that it is given, one short .ac run per trial code, as it would run on silicon against a
measurement of Re(Zin):

1. Measure Re(Zin) at 2.44 GHz at the pad.
2. Search the five bits from the MSB by successive approximation: a bit is kept when
   Re(Zin) at the trial code is still above the target of 46 ohm.
3. Compare the code found with the next code up and keep the one nearer 46 ohm; a tie goes
   to the lower code.
4. Write the code to TRIM4 to TRIM0. The amplifier settles within 5 us after the code
   changes (rows trim_step_up and trim_step_back).

The target sits 4 ohm under the window's centre. The gain rises as Re(Zin) falls, and the
match lies close to the wall set by the capacitance at RFIN, so the lower target buys gain
while the largest step still lands inside 45 ohm.

The procedure stops with one of these errors, and no code is written:

| message | cause |
|---|---|
| `no code lands in 45 to 55 ohm: best code C gives R ohm` | the capacitance at RFIN or the resistor spread is beyond the trim range |
| `Re(Zin) does not fall with the code: code A gives R ohm, code B gives S ohm` | a trim bit or the bias generator is broken |
| `Re(Zin) at code C is not a finite number` | the measurement failed |

### One trim at production test

The code is found once, at production test, at 27 C and 1.2 V, and held from -20 to 85 C
and 1.08 to 1.32 V. The bias generator's core is built of 0.13 um devices at M_CG's current
density, so its current follows the gm of M_CG over temperature and the code found at 27 C
still holds the match hot and cold. The table gives, at each corner, the code that the
procedure would find there and the figures with the code found at 27 C and 1.2 V on the
same process and resistor corner (the rf_held bench, extracted core):

<!-- held: written by tcl/datasheet.tcl -->
| corner | Re(Zin) at code 14 | code found there | Re(Zin) trimmed | held code | Re(Zin), held | NF, held | balance, held | S11, held |
|---|---|---|---|---|---|---|---|---|
| tt | 44.7 ohm | 12 | 46.0 ohm | 12 | 46.0 ohm | 4.80 dB | -0.34 dB, -5.0 deg | -15.3 dB |
| slow_cold | 48.7 ohm | 18 | 46.2 ohm | 17 | 46.8 ohm | 4.30 dB | -0.06 dB, -5.8 deg | -15.8 dB |
| slow_hot | 47.9 ohm | 17 | 45.9 ohm | 17 | 45.9 ohm | 5.37 dB | -0.01 dB, -4.6 deg | -15.0 dB |
| fast_hot | 41.6 ohm | 7 | 46.2 ohm | 8 | 45.4 ohm | 5.41 dB | -0.70 dB, -4.0 deg | -14.5 dB |
<!-- end of held -->

On silicon, Re(Zin) is taken from S11 measured at the package pin at 2.44 GHz and
de-embedded to the die pad through the package and bond-wire model, with the part at
27 C and 1.2 V. The code found moves by at most one over -20 to 85 C (rf_held), so the
test temperature is not critical. Over a code the match moves by the step above, so the measurement must
resolve Re(Zin) to well under the smallest step, about 0.1 ohm: at 46 ohm that is a
reflection coefficient resolved to about 0.001 (-60 dB), which needs a calibrated
network analyser and the fixture's own de-embedding. The search needs at most seven
measurements. No temperature offset is applied in use: the code is written once after
reset and left.

### The price of the window

The trim aims at 46 ohm. Aimed lower, gm_CG rises with the code, and with it the gain, until
the stack runs out of headroom at the slow corners; S11 and the margin to the window's
45 ohm floor pay for it (the window bench, run D2, extracted core):

<!-- window: written by tcl/datasheet.tcl -->
| target | corner | code | Re(Zin) | gain | NF | S11, worst | balance |
|---|---|---|---|---|---|---|---|
| 40 ohm | tt | 23 | 40.1 ohm | 11.10 dB | 4.73 dB | -15.6 dB | -0.59 dB |
| 41 ohm | tt | 21 | 40.9 ohm | 10.94 dB | 4.73 dB | -15.9 dB | -0.51 dB |
| 42 ohm | tt | 19 | 41.9 ohm | 10.73 dB | 4.74 dB | -16.0 dB | -0.47 dB |
| 43 ohm | tt | 17 | 42.9 ohm | 10.48 dB | 4.75 dB | -16.0 dB | -0.43 dB |
| 44 ohm | tt | 15 | 44.1 ohm | 10.20 dB | 4.76 dB | -15.8 dB | -0.40 dB |
| 45 ohm | tt | 14 | 44.7 ohm | 10.04 dB | 4.77 dB | -15.7 dB | -0.38 dB |
| 46 ohm | tt | 12 | 46.0 ohm | 9.69 dB | 4.80 dB | -15.3 dB | -0.34 dB |
| 47 ohm | tt | 11 | 46.7 ohm | 9.49 dB | 4.82 dB | -15.1 dB | -0.31 dB |
| 48 ohm | tt | 9 | 48.3 ohm | 9.05 dB | 4.87 dB | -14.5 dB | -0.24 dB |
| 49 ohm | tt | 8 | 49.1 ohm | 8.81 dB | 4.90 dB | -14.1 dB | -0.19 dB |
| 50 ohm | tt | 7 | 50.0 ohm | 8.55 dB | 4.93 dB | -13.7 dB | -0.14 dB |
| 40 ohm | slow_hot | 26 | 40.2 ohm | 9.29 dB | 5.58 dB | -13.3 dB | -0.89 dB |
| 41 ohm | slow_hot | 25 | 40.8 ohm | 9.38 dB | 5.54 dB | -13.6 dB | -0.71 dB |
| 42 ohm | slow_hot | 23 | 42.1 ohm | 9.52 dB | 5.47 dB | -14.3 dB | -0.38 dB |
| 43 ohm | slow_hot | 22 | 42.7 ohm | 9.55 dB | 5.44 dB | -14.6 dB | -0.25 dB |
| 44 ohm | slow_hot | 20 | 44.0 ohm | 9.54 dB | 5.40 dB | -15.0 dB | -0.09 dB |
| 45 ohm | slow_hot | 18 | 45.2 ohm | 9.42 dB | 5.38 dB | -15.1 dB | -0.02 dB |
| 46 ohm | slow_hot | 17 | 45.9 ohm | 9.33 dB | 5.37 dB | -15.0 dB | -0.01 dB |
| 47 ohm | slow_hot | 15 | 47.2 ohm | 9.09 dB | 5.38 dB | -14.8 dB | -0.01 dB |
| 48 ohm | slow_hot | 14 | 47.9 ohm | 8.95 dB | 5.38 dB | -14.6 dB | -0.01 dB |
| 49 ohm | slow_hot | 12 | 49.3 ohm | 8.62 dB | 5.41 dB | -14.0 dB | -0.01 dB |
| 50 ohm | slow_hot | 11 | 50.1 ohm | 8.43 dB | 5.43 dB | -13.7 dB | -0.01 dB |
<!-- end of window -->

![gain and NF against the trim target](plots/window.png)

## Start-up and IREF

The constant-gm core starts from IREF, which a shunt of four times the core's mirror device
takes over once the core runs. From then on IREF moves the core current by at most
0.001 % over 5 to 20 uA (row iref_shift, run S4). The supply current settles within 2 % of
its operating point in at most 1.6 us after the supply reaches 90 %, for supply ramps of
100 ns and 10 us at codes 0 and 31 and IREF of 5, 10 and 20 uA. With IREF arriving 2 us
late it settles within 3.6 us (schematic, run S4).
After the code steps from 0 to 31 or back while running, the supply current 4 us later is
within 0.1 % of the new code's operating point.

## Layout

The signal core is 531.4 x 196.4 um, drawn by layout/lentacal_core.tcl. R1 and R2 sit in a
common-centroid rppd array with dummies. M_CG, M_SRC, M_BLD and the CS devices are each one
multi-finger array with via arrays on every source and drain column; X and CGD run on
TopMetal1 bars straight into C_IN and C_A. VG_CG, VB_CS and VB_BLD are decoupled by 2.65 pF
MIMs beside the gate bars, and seven 8.4 pF MIMs (59 pF) decouple the supply. Pins are labelled on the cell boundary,
measured from its lower-left corner:

| pin | layer | x | y |
|---|---|---|---|
| RFIN | Metal5 | 274.7 um | 195.9 um |
| OUTP | Metal5 | 343.0 um | 195.9 um |
| OUTN | Metal5 | 343.0 um | 0.5 um |
| VG_CG | Metal5 | 0.3 um | 112.2 um |
| VB_BLD | TopMetal1 | 0.3 um | 112.2 um |
| VB_CS | Metal4 | 0.3 um | 112.2 um |
| VB_CSN | Metal4 | 0.3 um | 93.0 um |
| VDD | Metal2 | 0.5 um | 98.2 um |
| VSS | Metal2 | 0.5 um | 79.2 um |

![layout of lentacal_core](plots/lentacal_core_layout.png)

## Model

model/lentacal_model.sv is a real-number SystemVerilog model of the amplifier on the
complex envelope at 2.44 GHz, sampled at SAMPLE_HZ (default 100 MHz):

y = G x (1 + c3 |x|^2) + n

| port | type | description |
|---|---|---|
| clk | input logic | one sample a rising edge |
| x_re, x_im | input real | die-pad voltage envelope, V peak |
| y_re, y_im | output real | v(OUTP) - v(OUTN) envelope, V peak |
| ready | output logic | high once the parameter file is read |

G and c3 are complex. n is Gaussian with a one-sided density (F - 1) 4 k 290 K 50 ohm |G Hp|^2
per component over the sample bandwidth, with Hp the pad voltage per volt of the source.
model/fit.tcl writes the parameter file (corner, code, gain_re, gain_im, c3_re, c3_im,
nf_db, hpad_re, hpad_im) at each corner from block runs of the signal core; a missing or
garbled file stops the simulation with a message. The file is named by the parameter PARAMS
or the plusarg +params=FILE, and the noise seed by SEED or +seed=N. Compile with
`iverilog -g2012`; `make model` runs the self-checking bench model/lentacal_model_tb.sv, and
model/lentacal_model_measure.sv prints the gain, the two-tone IIP3 and, with +sweep, the
output against input power.

## What changed from the published design

The published design ("Noise Analysis of the CG-CS Low Noise Transconductance Amplifier",
section III) runs 10 mA in 0.13 um CMOS with gamma_n = 1.35 and gamma_p = 1 and no trim.
lentacal runs 3.6 mA at typical, so three of its assumptions were measured here again.

**Headroom of the load-plus-CG stack at 1.08 V and -20 C.** The CG current passes R1,
M_CG, M_SRC and R_SRC in series. At slow_cold the thresholds rise and the supply is at its
low end, which leaves the stack as follows (run S2, schematic, code 24):

| quantity | slow_cold | tt |
|---|---|---|
| R1 drop | 0.476 V | 0.469 V |
| v(X) | 0.311 V | 0.471 V |
| VDD - VG_CG | 0.050 V | 0.052 V |
| M_CG Vds - Vdsat | 116 mV | 59 mV |
| M_SRC Vds - Vdsat | 55 mV | 190 mV |

To fit, VG_CG sits 50 mV under VDD from a replica, M_SRC is 0.3 um long for a lower Vdsat,
and the R1 current is a resistor ratio times a V_SG, so its drop does not grow with the
code. The CS stage is AC-coupled and biases itself, so it takes no part of the stack.

**Device gamma.** The kit's devices at their bias in the amplifier (run D2, tt):

<!-- gamma: written by tcl/datasheet.tcl -->
| device | bias at tt | gamma, kit | gamma, published design |
|---|---|---|---|
| M_CSN, 48/0.13 um | V_GS 0.65 V, V_DS 0.49 V | 0.83 | 1.35 |
| M_CSP, 48/0.13 um | V_SG = V_SD = 0.71 V | 1.52 | 1 |
| M_CG, 72/0.13 um | V_GS 0.68 V, V_DS 0.26 V, V_SB 0.47 V | 0.84 | 1.35 |
<!-- end of gamma -->

The NMOS devices are quieter than the published figure and the PMOS noisier. Under a match,
equation 8 of the published design gives the CG and CS stages together a share of gamma in
F - 1. Here that share is 0.87 at tt (M_CG 0.02, M_CSN 0.37, M_CSP 0.48, run N1 in
doc/design-notes.md), of a total F - 1 of 2.04; the rest is the current sources, the bleed
and the load resistors.

**Resistor spread.** rppd moves by -10 and +10 % at the bcs and wcs corners and rhigh by
-25 and +25 %. Without trim, Re(Zin) at code 14 would lie between 40.7 and 52.0 ohm over the
corners. The trim takes Re(Zin) to within 0.4 ohm of its
target, and R1, R2 and RV are units of the same rppd sheet, so the output ratio and the R1
drop follow ratios rather than absolute values. R1's units are short (2 x 1.5 um), so a
sixth of their resistance is contact, whose temperature coefficient (-950 ppm/K) cancels
the sheet's (+170 ppm/K); RV is long and narrow and follows the sheet. The ratio R1/RV, and
with it the R1 drop at a given V_SG, moves by -1.8 % from -20 to 85 C (run D2, tt):

<!-- resistors: written by tcl/datasheet.tcl -->
| temperature | R1 unit | its contacts | RV | its contacts | R1 unit / RV |
|---|---|---|---|---|---|
| -20 C | 229.0 ohm | 16.0 % | 52.58 kohm | 0.28 % | 4355.4 ppm |
| 27 C | 228.8 ohm | 15.3 % | 52.95 kohm | 0.26 % | 4321.6 ppm |
| 85 C | 229.1 ohm | 14.4 % | 53.54 kohm | 0.25 % | 4279.0 ppm |
<!-- end of resistors -->
