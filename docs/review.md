# lentacal: review table

The findings of the plan's review (R1 to R8, from "lentacal plan review") and of the
second review of the plan (S1 to S3), each with what guards it in this project now. "Run"
means `signoff run signoff/lentacal.toml`, which CI makes on every landing; figures are
on the schematic (kind models) until the core is drawn.

## Plan review

| id | finding, in short | guarded by | state |
|---|---|---|---|
| R1 | CS gates with Miller put ~1 pF at RFIN; Re(Zin) then peaks below 50 ohm and the trim fails | rf prints c_rfin_ff and gm_cg_ms, gm_cs_ms at every corner and sample; the trim row at every corner; the trim procedure's monotonic check (tests/trim.test: a rising and a non-monotonic curve must fail) | guarded; the measured line is ~580 fF, above the plan's 500 fF (docs/design-notes.md) |
| R2 | load-plus-CG stack out of headroom at slow_hot | rf prints margin_cg_v, margin_src_v, margin_bld_v, margin_csn_v at every corner; gain, nf and function rows at slow_hot | guarded, and missed: see signoff/pending |
| R3 | VG_CG branch set by two currents | lentacal_bias: one current-defining element per branch (the replica sink); rf prints vg_cg and v_x at every corner and in 30 mismatch samples; the balance rows' 30 samples | guarded |
| R4 | no DC block: the DC-grounded source pulls X down | C_IN (cap_cmim) in lentacal_cg; the bench's source stays DC-coupled (benches/env.sp), so a missing block collapses v_x and every rf figure | guarded |
| R5 | NF source at the corner temperature | RS with dtemp = 16.85 - T in benches/env.sp; tests/measure.test runs a 6.02 dB pad in ngspice at 290 K, -20 C and 85 C against 1 + 3 T/T0 | guarded |
| R6 | start-up row passes a dead core | benches/startup.sp settles to the live .op point; benches/startup_post.tcl fails an op below 2 mA and reads the whole window when the end is not within 2%; IREF ramps with the supply | guarded; the planted start-up fault is not built yet (signoff/pending) |
| R7 | gain at fast_hot | gain and function rows at every corner | guarded; figures in signoff/pending where missed |
| R8 | trim range off-centre | I_T = I_core (26 + code)/40 in lentacal_bias; rf prints the code at every corner | guarded; the code table is in docs/design-notes.md |

## Second review of the plan

Each case was run on the shortest bench that shows it.

| id | case, in short | what was run | outcome | guarded by |
|---|---|---|---|---|
| S1 | R2 on the mixer side of C_B gives OUTN 120 to 180 ohm DC to VSS: a mixer biased at 0.6 V would draw 3 to 5 mA from OUTN and ~0.1 mA from OUTP | benches/outdc.sp (the whole amplifier, both outputs held at 0.6 V through the mixer's 150 ohm) | held for the plan; fixed: R2 returns to VSS through its own 20 pF (CR2), and each output has its own ~10 kohm DC return (R3, R4); each output now draws ~55 to 66 uA, equal on both sides | rows out_dc_p and out_dc_n (at most 100 uA, every corner) in signoff/lentacal.toml |
| S2 | nothing makes nf, s11, gain and balance run on the extracted core | read signoff/lentacal.toml and the signoff manual | held for the plan; not built yet: the core has no layout | signoff/pending row lentacal_core_extracted, which states the rule for the drawn core |
| S3 | the gain budget omits C_IN, whose loss exceeds the worst-corner margin | rf at tt with C_IN 8 pF and 15 pF, trim aimed at 50 and 47 ohm | held: C_IN's divider and its bottom plate cost ~0.5 dB; the trim is aimed at 47 ohm and C_IN is 15 pF (docs/design-notes.md) | gain and function rows at every corner |
