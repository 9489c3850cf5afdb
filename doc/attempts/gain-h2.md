# Gain attempt H2: the bleed sink held by a loop

## Change

A replica of one M_SRC unit with its drain near X, copied by a PMOS mirror into a 1 um-long
NMOS diode; its copy MNK held at VB_BLD by a small error amplifier that drives the sink gate;
MBSK a 2:1 copy of MNK at the same Vds; RV 83 um. The sink then sits in saturation whatever
VB_BLD is. Not kept.

## Run

A scratch copy of the tree of run S3 with lentacal_bias changed, `signoff sim
signoff/lentacal.toml rf_schematic` at slow_hot and fast_hot, rf (extracted) at slow_hot, and
the crossing ss, bcs, 85 C, 2026-12-24. tt and slow_cold were not recorded.

| corner | gain | NF | margins | sink |
|---|---|---|---|---|
| tt | not recorded | | | |
| slow_cold | not recorded | | | |
| slow_hot, schematic | 9.34 dB | | M_CG +41 mV, M_SRC 0 mV | +37 mV |
| slow_hot, extracted | 9.19 dB | 5.48 dB | | |
| fast_hot, schematic | | | M_CG -7 mV | |
| ss, bcs, 85 C, schematic | | 5.58 dB | | |

## Result

The sink is in saturation at every corner run, and slow_hot gains 0.40 dB, but the gain row
still fails by 0.8 dB there. The loop needs a stability proof of its own, a second DC solution
with both sinks in triode appeared during sizing and is avoided only by an offset, and NF at
slow_hot keeps 0.02 dB of margin. Not kept.
