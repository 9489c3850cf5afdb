# lentacal

lentacal is a trimmed noise-cancelling CG-CS low-noise transconductance amplifier (LNTA)
for the 2.4 GHz receiver of a wearable SoC, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -20 to 85 C). A common-gate input device matches the 50 ohm antenna; its channel
noise appears in phase at both outputs and is cancelled by an AC-coupled complementary
common-source stage that senses the same input. The differential output current drives a
passive mixer (150 ohm and 100 fF a side). A constant-gm bias with a 5-bit trim puts
Re(Zin) back on target against resistor spread. The requirements are in "lentacal
specification"; the blocks and budgets follow the plan ("lentacal architecture").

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

The trim sets every core current to I_unit (12 + code). R1 carries 16 V_SG/RV, set in the
bias by a resistor across the bleed's bias diode, so the R1 drop is a resistor ratio
times a MOS voltage rather than a difference of two trimmed currents. VG_CG comes from a
replica of M_CG that sits about 50 mV under VDD, which leaves M_SRC its headroom at 1.08 V.

## Pins (top cell `lentacal`, spice/lentacal.spice)

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | the die pad node; DC-blocked on die (8.4 pF), so the antenna may be DC-grounded |
| OUTP, OUTN | out | AC-coupled differential current into the mixer; OUTP is the CG side (in phase with RFIN). Each has its own ~10 kohm DC return to VSS and no other DC path. Common mode set by the mixer, 0 to 0.7 V; at 0.6 V each side draws 54 to 66 uA (run S2) |
| IREF | in | 5 to 20 uA sourced into the pin (10 uA nominal). It only starts the bias: once the core runs, IREF is shunted and moves I_core by less than 0.01 % over its range. It may arrive up to 2 us after the supply reaches 90 % |
| TRIM0..TRIM4 | in | static CMOS levels; code = sum TRIMn 2^n, found by the trim procedure (tcl/trim.tcl) |

There is no logic: the trim pins are static levels that the SoC's register drives, so the
specification's logic items (a bench around the model, the reset test, the OpenROAD flow,
the logic fault) do not apply.

## Results

Run S4 is `signoff run signoff/lentacal.toml` on the tree of the commit that adds this table
(2026-12-24); P1 is `signoff run signoff/lentacal_rc.toml` and D2 `make datasheet` on the
same tree. "Extracted" is the drawn lentacal_core extracted by Magic (capacitance only, or
with wire resistance in P1) with the bias generator on its schematic; "schematic" is every
block from its schematic with the estimated wire loads of spice/lentacal_core_est.spice;
"model" is the SystemVerilog model fitted at the corner from block runs of the extracted
core. Corners: tt; slow_cold (ss, 1.08 V, -20 C); slow_hot (ss, 1.08 V, 85 C); fast_hot
(ff, 1.32 V, 85 C), passives at their matching extremes. Every bench feeds VDD through 1 nH
and 0.5 ohm and VSS through 0.2 nH and 0.1 ohm of paddle downbonds to the source's ground.

| row (lentacal specification) | limit | tt | worst | source | state |
|---|---|---|---|---|---|
| NF at 2.44 GHz, after trim (section 4) | <= 5.5 dB | 4.80 dB | 5.44 dB, fast_hot | extracted, S4 | met |
| S11, 2.40 to 2.48 GHz (section 4) | <= -8 dB | -15.3 dB | -14.3 dB, fast_hot | extracted, S4 | met |
| gain, die pad to mixer (section 4) | >= 10 dB | 9.69 dB | 9.22 dB, fast_hot | extracted, S4 | **missed**, out of reach (doc/attempts/) |
| balance at every corner, nominal (section 4) | within 1 dB, 10 deg | -0.34 dB, -5.0 deg | -0.62 dB fast_hot, -5.8 deg slow_cold | extracted, S4 | met |
| balance, 30 mismatch samples at tt (section 4) | within 1 dB, 10 deg | -0.74 to +0.09 dB, -5.4 to -4.5 deg | | extracted, S4 | met |
| trim: Re(Zin) at the found code (section 4) | 45 to 55 ohm | 46.0 ohm | 45.9 to 46.2 ohm | extracted, S4 | met |
| trim on schematic transistors (section 4) | 45 to 55 ohm | 46.3 ohm | 45.9 to 46.3 ohm | schematic, S4 | met |
| supply current at typical (section 4) | <= 8 mA | 3.62 mA | | extracted, S4 | met |
| model gain less the transistors' (section 4) | within 0.5 dB | +0.10 dB | | model, S4 | met |
| input IP3 (stretch, section 5) | >= -10 dBm | 0.46 dBm | -2.03 dBm, slow_cold | model, S4 | met |
| NF at typical (stretch, section 5) | <= 4.0 dB | 4.80 dB | | extracted, S4 | missed |
| the 2.44 GHz tone, transient (section 8) | >= 10 dB | 9.68 dB | 9.21 dB, fast_hot | extracted, S4 | **missed**, out of reach |
| start-up, 100 ns and 10 us ramps, codes 0 and 31 (section 8) | <= 5 us | | 1.26 us, slow_cold | schematic, S4 | met |
| start-up at IREF 5 and 20 uA (project's own) | <= 5 us | | 1.56 us, slow_cold | schematic, S4 | met |
| start-up with IREF 2 us late, 5, 10 and 20 uA (project's own) | <= 5 us | | 3.59 us, slow_cold | schematic, S4 | met |
| code found at 27 C and 1.2 V, held: Re(Zin) (project's own) | 45 to 55 ohm | | 45.4 to 46.8 ohm | extracted, S4 | met |
| held code: NF, balance (project's own) | <= 5.5 dB, within 1 dB | | 5.41 dB, -0.70 dB, fast_hot | extracted, S4 | met |
| balance, 30 samples at slow_cold, slow_hot, fast_hot (project's own) | within 1 dB, 10 deg | | -1.01 dB, fast_hot sample 25 (2 of 90 outside) | extracted, S4 | **missed**, signoff/pending |
| NF, 30 samples at slow_cold, slow_hot, fast_hot (project's own) | <= 5.5 dB | | 5.502 dB, fast_hot sample 18 (1 of 90) | extracted, S4 | **missed**, signoff/pending |
| drawn bias lines' resistance in place: NF, balance, trim (project's own) | <= 5.5 dB, within 1 dB, 45 to 55 ohm | 4.81 dB | 5.45 dB, -0.63 dB, 45.98 to 46.33 ohm | extracted, S4 | met |
| rf rows with wire resistance: NF (project's own) | <= 5.5 dB | 4.88 dB | 5.51 dB, fast_hot | extracted RC, P1 | **missed**, signoff/pending |
| rf rows with wire resistance: Re(Zin), balance (project's own) | 45 to 55 ohm, within 1 dB | 45.7 ohm, -0.48 dB | -0.92 dB, fast_hot | extracted RC, P1 | met |
| trim code stepped 0 to 31 and back while running (project's own) | 0.98 to 1.02 | 1.000 | 1.000 | schematic, S4 | met |
| I_core change, IREF 5 to 20 uA (project's own) | <= 1 % | | 0.001 %, fast_hot | schematic, S4 | met |
| DC drawn by each output from a 0.6 V mixer (project's own) | <= 100 uA | 60 uA | 66 uA | schematic, S4 | met |

The trim finds codes 12, 18, 17 and 7 at tt, slow_cold, slow_hot and fast_hot; the code
found at 27 C and 1.2 V is 17, 17 and 8 at the other three, and held there it keeps every
row (the datasheet's held-code table, run D2). `signoff run signoff/lentacal_core.toml`
(run L2) passes DRC, LVS and the core's own row; the core is 531 x 196 um.
doc/datasheet.md is the reference for users of the IP; doc/design-notes.md holds the runs,
the attempts and each design failure; doc/design_review.rst holds the review findings and
what guards each. What is not met is listed, with its reason, in signoff/pending.

![layout of lentacal_core](doc/plots/lentacal_core_layout.png)

## Release

`signoff run --release` on signoff/lentacal_core.toml and signoff/lentacal_rc.toml, on the
tree of run S4 (2026-12-24). signoff/lentacal.toml was not run with --release on this tree;
its line gives what run S4 leaves open, which the release bars do not allow:

| configuration | verdict | rows that keep it from passing |
|---|---|---|
| signoff/lentacal.toml | not run with --release; plain `signoff run` ends SIGNOFF OPEN (CI, this tree) | balance_amp_samples_corners and nf_samples_corners (fast_hot samples, project's own), and the open rows of signoff/pending; gain, function and function_typical carry out_of_reach records and may stand |
| signoff/lentacal_rc.toml | SIGNOFF FAIL | rc_nf, 5.51 dB at fast_hot (project's own) |
| signoff/lentacal_core.toml | SIGNOFF PASS | none |

## Using it

    make sim         # rf, tone and startup at typical, table printed
    make test        # the Tcl tests, the model bench in Icarus, the layout rules check, then signoff run on each configuration
    make layout      # build/layout/lentacal_core.gds from layout/lentacal_core.tcl (Magic)
    make rules       # layout/rules.tcl on the drawn core: LU.b and the wide-metal spacing
    make bias        # the bias generator alone at typical
    make crossings   # rf_schematic, startup, outdc and bias at seven crossings; table into doc/design-notes.md
    make plots       # doc/plots/lentacal_core_layout.png
    make model       # the model's self-checking Icarus bench and its bad-file cases
    make linearity   # the model bench at the four corners, then the model from -50 to -5 dBm; table into doc/design-notes.md
    make datasheet   # after make signoff: make linearity, the sweep, rf_held, window, gamma and resistor benches, then doc/plots/*.png and the tables of doc/datasheet.md

CI runs `bash .ci/run`, which checks the tools, prints signoff/pending and calls
`make test`.

The project needs **signoff**, the sign-off tool on this machine, with ngspice 45,
xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Tcl 8.6 with tcllib and the IHP SG13G2
kit under $PDK_ROOT. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which is the case for
signoff/lentacal.toml today; signoff/lentacal_core.toml ends SIGNOFF PASS.

## Sign-off structure

| configuration | kind | what it judges |
|---|---|---|
| signoff/lentacal.toml | models | the locked limits (signoff/lentacal.limits.toml, unchanged): rf, tone and model on the extracted lentacal_core and the bias schematic at every corner, rf over 30 mismatch samples at each corner; rf_held (the code found at 27 C and 1.2 V, held at the corner); rf_wires (the drawn bias lines' resistance between the bias and the core); startup and startup_late at IREF 5, 10 and 20 uA, trim_step, outdc and bias decks; rf_schematic for the trim on schematic transistors; the planted start-up fault and the planted CS bias fault (the nf row must fail) |
| signoff/lentacal_rc.toml | models | rows of the project's own: the rf rows on lentacal_core extracted with wire resistance as well as capacitance, every corner |
| signoff/lentacal_core.toml | analog | the drawn core: DRC (the kit's KLayout deck), LVS, extraction, its own row (benches/core.sp), the planted layout fault |

## Files

| path | what |
|---|---|
| xschem/ | the four leaf cells, one block a file, with each device's current and the reason for its size |
| spice/ | lentacal_core.spice and lentacal.spice (hand-written hierarchy); lentacal_core_est.spice, the core with estimated wire loads for the schematic runs |
| layout/ | lentacal_core.tcl (the drawn core), bias_lines.tcl (the bias lines' geometry, drawn by the script and read by tcl/wires.tcl), rules.tcl (LU.b and wide-metal spacing), plot.tcl (the layout PNG) |
| model/ | lentacal_model.sv (the model), lentacal_model_tb.sv (its self-checking bench), lentacal_model_measure.sv (gain, IIP3 and the sweep), fit.tcl (the model bench), run.tcl (runs the bench and the bad-file cases) |
| benches/ | env.sp (the bench environment), core_env.sp (the core alone, for the model's block runs), rf.tcl, rf_held.tcl, rf_wires.tcl, tone.tcl, sweep.tcl and window.tcl (command benches that run the trim procedure), startup.sp, startup_late.sp, trim_step.sp, outdc.sp, bias.sp, core.sp, gamma.sp, resistors.sp |
| tcl/ | trim.tcl (the trim procedure), measure.tcl, bench.tcl, wires.tcl (the bias lines' resistance), crossings.tcl, linearity.tcl, datasheet.tcl, plot.tcl (PNG charts) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the three configurations, the locked limits and pending |
| doc/ | datasheet.md, design-notes.md, design_review.rst, attempts/ (the gain rows' attempt records and the ceiling analysis), plots/ (written by `make datasheet` and `make plots`) |
