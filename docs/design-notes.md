# lentacal design notes

What was measured while the first circuit was built, what failed and how it was mended,
and where the plan's budgets moved. Citations are to "lentacal specification" and to the
plan's "lentacal architecture" and "lentacal plan review".

## Runs named here

- **Run S1**: `signoff run signoff/lentacal.toml` on the tree of the commit that adds this
  file, 2026-12-23: all four leaf cells as xschem schematics with estimated wire loads
  (kind models, so every figure is **schematic**), four corners, 30 mismatch samples at tt
  for the balance rows. Its figures are the ones in README.md and below unless a line
  says otherwise.
- **Run S1-noise**: the rf bench's tt deck from run S1 (`rf_main.sp`) run once more with
  `print all` after the differential .noise, to split F - 1 by device (schematic, tt).
- **Trade runs T1 to T4**: `signoff sim signoff/lentacal.toml rf --corner tt,fast_hot,slow_hot
  --samples 0` with the trim aimed at 50 or 47 ohm and C_IN at 8 or 15 pF (schematic).
- **Exploration decks**: scratch ngspice decks of the core with ideal bias currents and no
  wire loads, used to choose the first sizes; not kept in the repository. Their figures are
  marked "exploration" and only show the direction of a change.

## Budget table at typical, as measured (run S1, schematic, tt, code 15)

| quantity | plan's budget | measured | note |
|---|---|---|---|
| capacitance at RFIN (Im Yin / w, pad included) | <= 500 fF | 581 fF | moved: see failure 5 |
| gm_CG (gm + gmb of M_CG) | ~16.4 mS | 16.99 mS | the upper root of Re(Zin) = 47 ohm against 581 fF |
| gm_CS (n + p) | >= 30 mS | 24.5 mS | moved: the capacitance line allows no more (failure 5) |
| I_CG / I_bleed / I_CS | 1.2 / 0.72 / 3.0 mA | 1.57 / 1.02 / 2.01 mA | bleed 65% of I_CG |
| supply current (op, whole IP) | ~4.6 mA | 3.87 mA | limit 8 mA; tone bench idd_ma 3.87 mA |
| bias current (benches/bias.sp, code 14) | <= 0.4 mA | 0.29 mA | `make bias`, schematic |
| v(X) | 0.30 to 0.40 V | 0.390 V | |
| VG_CG, VDD - VG_CG | VDD - VG_CG >= 0.25 V at slow corners | 1.058 V, 0.140 V | moved: see failure 3 |
| Vds - Vdsat: M_CG / M_SRC / M_BLD / M_CSN | >= 50 mV | 107 / 14 / 29 / 162 mV | M_SRC and M_BLD below the budget already at tt |
| R1, R2 | 600 to 700, 120 to 180 ohm | ~920, ~230 ohm | 4 and 1 units of 2 x 1.5 um rppd |
| gain, die pad to mixer (.ac) | ~11.9 dB ideal, ~11 dB after losses | 10.61 dB | tone bench: 10.60 dB |
| NF | ~4.5 dB (F - 1 ~1.8) | 4.52 dB (F - 1 = 1.83) | |
| balance | <= 0.5 dB, 5 deg nominal | -0.45 dB, -3.9 deg | 30 samples: -0.93 to +0.07 dB, -4.4 to -3.2 deg |
| cancel_db (CG noise, difference against OUTP) | negative | -14.4 dB | the CG device's noise cancels at the differential output |
| trim | code ~14 nominal | code 15, Re(Zin) 46.9 ohm (untrimmed 47.5 at code 14) | target 47 ohm (failure 6) |

F - 1 = 1.83 by device (run S1-noise): M_CSP 0.49, M_CSN 0.39 (CS 0.87 against 0.9
budgeted), M_BLD 0.31 and its degeneration 0.04 (0.2 budgeted), M_SRC 0.16 and its
degeneration 0.17 (0.25 budgeted), R2 0.14, R1 0.08 (four units), bond wire and pad 0.02,
M_CG 0.008 (cancelled; 0.05 budgeted), the rest under 0.01 each.

## Trim codes by corner (run S1, schematic)

| corner | code | Re(Zin) at code 14 | Re(Zin) trimmed | gain | NF |
|---|---|---|---|---|---|
| tt | 15 | 47.5 ohm | 46.9 ohm | 10.61 dB | 4.52 dB |
| slow_cold | 22 | 52.1 ohm | 46.9 ohm | 9.98 dB | 4.23 dB |
| slow_hot | 8 | 43.6 ohm | 47.2 ohm | 9.04 dB | 5.47 dB |
| fast_hot | 6 | 42.8 ohm | 46.7 ohm | 10.61 dB | 5.06 dB |

Codes 6 to 22 leave 6 codes to spare at the bottom and 9 at the top (the plan wants >= 4).
slow_hot needs fewer codes than tt: at 85 C the constant-gm current rises (I_core 1.08x
of tt in benches/bias.sp, ss/1.08 V/85 C), where the plan expected it to fall.

## Design failures, causes and fixes

1. **CG gate not at AC ground** (exploration). Without decoupling on VG_CG the replica
   diode and its rppd left the CG gate at ~1 kohm: v(CGD)/v(X) was 0.56 and the gain
   collapsed. Fix: cap_cmim on VG_CG, VB_CS (to VSS) and VB_BLD (to VDD) in lentacal_bias.
2. **Bleed in triode** (exploration). A 20u/1u PMOS bleed needed 0.73 V of Vdsat at
   0.54 mA and sat in triode with 0.5 V across it, loading CGD and leaving its current
   undefined. Fix: 50u/0.5u (20 units) with an rppd degeneration of ~50 ohm.
3. **M_SRC in triode** (exploration). At 40u/1u its Vdsat was 0.37 V against v(X) =
   0.33 V. Fix: 60u/0.5u (24 units) with ~70 ohm degeneration, and VG_CG raised to 1.05 V
   (VDD - VG_CG = 0.14 V), which puts X at 0.39 V. This is below the plan's VDD - VG_CG >=
   0.25 V: with a drop of 0.25 V on the replica, X falls to ~0.28 V and M_SRC has no
   headroom at all. The budget moved; the headroom at 1.08 V is still short (see Open).
4. **Current-source noise** (exploration). Undegenerated, M_SRC and M_BLD gave 0.55 and
   0.45 of F (NF 4.9 dB). Source degeneration in rppd moved part of the noise current to a
   resistor with gamma = 1 and a smaller effective conductance; F - 1 fell to ~1.7
   (exploration NF 4.3 to 4.4 dB). In run S1 they are 0.32 and 0.35 of F.
5. **Gain under the plan, and the capacitance line.** The plan's ideal 11.9 dB assumed
   500 fF at RFIN and lost only 0.9 dB to itemised losses. Measured: 581 fF (pad 100, C_IN
   bottom plate 65, C_IN's series reactance, M_CG, M_SRC, wires 30, and the CS stage with
   Miller ~170 fF), so Re(Zin) = 47 ohm allows gm_CG = 17 mS; the CGD node (M_CG and M_BLD
   drains, C_A) and M_CG's output conductance take another ~1 dB. Mended by C_IN 8 to 15 pF
   (+0.23 dB at tt, +0.26 dB at fast_hot, runs T1 to T4), the CS couplings 1.0 to 1.5 pF
   (+0.04 dB) and R1 three to four units with the bleed 16 to 20 units (+0.07 dB). A
   narrower CS PMOS (30 um) lowered the capacitance but lost more CS gain than the match
   gained (10.01 dB against 10.25 dB). These three were rf runs at tt on the schematic
   cells with an ideal-current stand-in for the bias, before lentacal_bias was drawn.
   gm_CS stays at 24.5 mS, below the plan's 30 mS: more CS width costs the match more than
   it gives.
6. **Trim target** (second review, case S3). Aimed at 50 ohm the trim gives 10.05 dB at
   tt and 10.03 dB at fast_hot; aimed at 47 ohm, 10.61 and 10.61 dB (runs T1 to T4). The
   target is 47 ohm; the trim step is ~0.6 ohm, so the found code lands 46.6 to 47.4 ohm,
   >= 1.6 ohm inside the 45 ohm edge.
7. **Output balance under mismatch.** With R1 at three units, the nominal balance was
   -0.61 dB and sample 23 of 30 read -1.14 dB (limit -1 dB). Four units of R1 (and the bleed
   at 20 units to keep the R1 drop) raise the CG half: -0.45 dB nominal, -0.93 dB worst
   sample (run S1).
8. **Codes off-centre.** With R_B = 0.5 x 8.34 um the codes ran 3 (fast_hot) to 18
   (slow_cold): 3 codes to spare at the bottom. R_B = 0.5 x 8.9 um lowers I_core by ~9% (20.0 to 18.2 uA, benches/bias.sp at tt)
   and moves them to 6 to 22 (run S1).
9. **Start-up liveness threshold.** The plan checks the live .op point above 2 mA; at
   slow_cold, code 0 the live amplifier draws 1.90 mA, so the bench refused a working
   circuit. A dead core (slow_cold, IREF removed, transient) draws ~1 uA. The threshold
   is 1 mA in benches/startup_post.tcl: ~2x under the lowest live point, ~1000x over dead.
10. **Figures cut by ngspice's messages.** A "Note: Starting dynamic gmin stepping" on
    stderr landed inside an echoed figure in one mismatch sample. Fix: ngspice runs under
    `stdbuf -oL` (tcl/measure.tcl) and every expected figure must be read once.
11. **Bias generator** (benches/bias.sp): without a cascode, I_core moved ~10% over 1.08 to
    1.32 V (fix: MN3/MN4 cascode, PMOS at L = 2 um); a degenerated bleed sink copied from
    VB_CS sat in triode at VB_BLD = 0.29 V (fix: its own trimmed mirror into MBR and the
    undegenerated 9:5 sink MBS); 2u/2u PMOS fingers compressed code 31 at ss/85 C (fix:
    4u/2u fingers).
12. **OUTN drew DC** (second review, case S1): R2 on the mixer side of C_B tied OUTN to VSS
    through ~230 ohm; a mixer holding it at 0.6 V would draw ~2.6 mA. R2 now returns
    through its own 20 pF (CR2), and R3, R4 (~10 kohm) set both outputs' DC: 54 to 66 uA a
    side at every corner (outdc bench, run S1).

## Where the cells differ from the plan

- R3 and R4 (the outputs' DC returns, ~10 kohm each) are narrow rppd (0.5 x 19 um), not
  built from the 2 x 1.5 um unit: 43 units a side would set only a DC level, and their
  shunt on the 150 ohm mixer is 1.5%, so they take no part in the R1/R2 ratio that the
  common-centroid array has to hold. R1 (4 units) and R2 (1 unit) are the array's.
- M_SRC and M_BLD carry rppd source degeneration (failure 4), and their bias diodes in
  lentacal_bias carry the same degeneration scaled by the unit count.
- OUTN has its own DC return R4 and R2 returns through CR2 (failure 12); the plan had R2
  to VSS directly.

## Open, for closing the corners

- At 1.08 V the stack of R1, M_CG and M_SRC with its degeneration does not fit: run S1
  reads Vds - Vdsat of M_SRC -0.12 V at slow_hot and -0.06 V at slow_cold, and of M_BLD
  -0.07 V at fast_hot. Gain is 9.04 dB at slow_hot and 9.98 dB at slow_cold, NF 5.47 dB at
  slow_hot (limit 5.5 dB).
- The bleed unit runs at 24 uA/um (VB_BLD ~0.23 V at tt, 0.04 to 0.09 V at ss/1.08 V), so
  the bleed's sink in the bias is near triode at the slow corners and its code-31 ratio is
  1.30 instead of 1.425 (benches/bias.sp at tt).
- Nominal balance at fast_hot is -1.33 dB (the balance rows run at tt only, with samples).
- The mixer's 100 fF gives the CG side more lag than the CS side; the plan's small lag cap
  at CSD is not placed (balance phase -3.9 deg at tt).
