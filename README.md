# lentacal

A trimmed noise-cancelling CG-CS low-noise transconductance amplifier (LNTA) for the
2.4 GHz receiver of a wearable SoC, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-20 to 85 C). A common-gate input device matches the 50 ohm antenna; its channel noise
appears in phase at both outputs and is cancelled by an AC-coupled complementary
common-source stage that senses the same input; the differential output current drives a
passive mixer (150 ohm and 100 fF a side). A constant-gm bias with a 5-bit trim puts
Re(Zin) back on target against resistor spread. The requirements are in "lentacal
specification"; the blocks and budgets follow the plan ("lentacal architecture").

## Block diagram

```
                      VDD ─────────────┬──────────────┬─────────────────┐
                                      R1 (4 rppd units) M_BLD (PMOS bleed, VB_BLD)
  50 Ω ─ 1 nH ─┬─ RFIN ─ C_IN ─ X ─┬─ M_CG ───── CGD ─ C_A ─ OUTP ─┬─ R3 ─ VSS
   (bond,Q 20) │   15 pF           │  (gate VG_CG)                 mixer 150 Ω ∥ 100 fF
            C_pad 100 fF         M_SRC (VB_CS)       ┌─ M_CSP (gp: rhigh from CSD)
             (Q 20)                │          X ─ C_CP ─┤      │
                                  R_SRC       X ─ C_CN ─┼─ M_CSN (gn: rhigh from VB_CSN)
                                   │                    └─ CSD ─ C_B ─ OUTN ─┬─ R4 ─ VSS
                                  VSS                                        ├─ R2 ─ C_R2 ─ VSS
                                                                        mixer 150 Ω ∥ 100 fF
  IREF, TRIM[4:0] ─► lentacal_bias ─► VG_CG, VB_CS, VB_BLD, VB_CSN
```

## Results

All figures are from **run S1**: `signoff run signoff/lentacal.toml` on 2026-12-23 on the
tree of the commit that adds docs/design-notes.md, with every block as transistors from
its xschem **schematic** with estimated wire loads (no layout yet). "Worst" is the worst
of the four corners (tt; ss 1.08 V -20 C; ss 1.08 V 85 C; ff 1.32 V 85 C, passives at
their matching extremes), or of 30 mismatch samples at tt for the balance rows.

| row (lentacal specification) | limit | tt | worst | where | state |
|---|---|---|---|---|---|
| NF at 2.44 GHz, after trim (section 4) | <= 5.5 dB | 4.52 dB | 5.47 dB | slow_hot | met, schematic |
| S11, 2.40 to 2.48 GHz (section 4) | <= -8 dB | -19.5 dB | -17.6 dB | slow_hot | met, schematic |
| gain, die pad to mixer, .ac (section 4) | >= 10 dB | 10.61 dB | 9.04 dB | slow_hot | **missed** at slow_hot and slow_cold (9.98 dB), schematic |
| balance, amplitude (section 4) | within 1 dB | -0.45 dB | -0.93 dB | tt sample 23 | met, schematic |
| balance, phase (section 4) | within 10 deg | -3.9 deg | -4.4 deg | tt sample 23 | met, schematic |
| trim: Re(Zin) at the found code (section 4) | 45 to 55 ohm | 46.9 ohm | 46.7 ohm | fast_hot | met, schematic |
| supply current at typical (section 4) | <= 8 mA | 3.87 mA | | | met, schematic |
| the 2.44 GHz tone, transient (section 8) | >= 10 dB | 10.60 dB | 9.03 dB | slow_hot | met at tt; **missed** at slow_hot and slow_cold (9.96 dB) |
| start-up, 100 ns and 10 us ramps, codes 0 and 31 (section 8) | <= 5 us | 1.01 us | 1.77 us | slow_cold, code 31, 10 us | met, schematic |
| model gain against transistors (section 4) | within 0.5 dB | | | | not built yet |
| NF at typical (stretch, section 5) | <= 4.0 dB | 4.52 dB | | | missed, schematic |
| IIP3 from the model (stretch, section 5) | >= -10 dBm | | | | not built yet |
| DC drawn by each output from a 0.6 V mixer (project's own) | <= 100 uA | 60 uA | 66 uA | fast_hot | met, schematic |

Noise cancellation at tt (run S1): the CG device's noise at the differential output is
14.4 dB under its noise at OUTP alone (rf's cancel_db), and it is 0.008 of F - 1 = 1.83
(run S1-noise in docs/design-notes.md).
Trimmed codes: 15 at tt, 22 at slow_cold, 8 at slow_hot, 6 at fast_hot. What is not met
or not built is listed, with its reason, in signoff/pending; docs/design-notes.md has the
budget table as measured and each design failure with its cause and fix.

## Pins (top cell `lentacal`, spice/lentacal.spice)

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | the die pad node; DC-blocked on die (15 pF), so the antenna may be DC-grounded |
| OUTP, OUTN | out | AC-coupled differential current into the mixer; OUTP is the CG side (in phase with RFIN). Each has its own ~10 kohm DC return to VSS and no other DC path. Allowed common mode, set by the mixer: 0 to 0.7 V, drawing about V/10 kohm a side (the outdc bench holds both at 0.6 V: 54 to 66 uA a side over the corners, run S1) |
| IREF | in | 10 uA sourced into the pin from the SoC's reference; starts the bias |
| TRIM0..TRIM4 | in | static CMOS levels; code = sum TRIMn 2^n, found by the trim procedure (tcl/trim.tcl) |

## Using it

    make sim     # the whole amplifier at typical: every bench at tt, its table printed
    make test    # the Tcl tests, then signoff run on each configuration in signoff/

`make netlist` writes the xschem netlists into build/xschem/; `make bias` runs the bias
generator alone (benches/bias.sp). CI runs `bash .ci/run`, which installs what the tests
use, prints signoff/pending and calls `make test`.

The project needs **signoff**, the sign-off tool on this machine (with ngspice 45, xschem,
Tcl 8.6 with tcllib, and the IHP SG13G2 kit under $PDK_ROOT). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which is the case today.

## Sign-off structure

signoff/lentacal.toml (kind models) includes the locked limits unchanged and lists the four
leaf cells as schematics; every row runs there today. Once the signal core is drawn,
lentacal_core is listed with its layout in place of cg, cs and load, the nf, s11, gain and
balance rows run the rf bench on the extracted lentacal_core at every corner without the
schematic cells of spice/lentacal_core.spice, the trim row stays on schematic
transistors, and signoff/lentacal_core.toml (kind analog) judges the core's DRC, LVS and
extraction with one row of its own (lentacal specification, sections 4 and 8). Until then
that part stands in signoff/pending.

## Files

- xschem/: the four leaf cells, one block a file (lentacal_bias, lentacal_cg, lentacal_cs,
  lentacal_load), with the reason for each size beside the device.
- spice/: the hand-written levels above them, lentacal_core.spice and lentacal.spice.
- benches/: env.sp (the bench environment of the plan), rf.tcl and tone.tcl (command
  benches that run the trim procedure themselves), startup.sp with startup_post.tcl,
  outdc.sp, bias.sp.
- tcl/: trim.tcl (the trim procedure, product code), measure.tcl (Re(Zin), S11, NF
  against a 290 K source, balance, Fourier amplitude, averages, settling), bench.tcl.
- tests/: tcltest suites (`tclsh tests/all.tcl`) and the inputs they use in tests/cases/.
- signoff/: lentacal.toml, the locked lentacal.limits.toml, and pending.
- docs/: design-notes.md, review.md.
