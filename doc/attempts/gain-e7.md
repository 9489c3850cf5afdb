# Gain attempt E7: the bleed sink on trimmed legs of its own

## Change

The bleed diode's sink MBSK, a unit of M_SRC on VB_CS, replaced by trimmed legs of its own
into a 1 um-long NMOS mirror (Vdsat ~0.1 V), so that the sink stays in saturation at slow_hot
and the R1 drop does not rise there. The drawn core unchanged; not kept.

## Run

A scratch copy of the tree of run S2, `signoff sim signoff/lentacal.toml rf` on the extracted
core at slow_hot and fast_hot, 2026-12-24. The other two corners were not recorded.

| corner | gain | NF | balance | against run S2 |
|---|---|---|---|---|
| tt | not recorded | | | |
| slow_cold | not recorded | | | |
| slow_hot | 9.19 dB | | | +0.40 dB |
| fast_hot | | 5.55 dB | -1.19 dB | R1 drop 0.41 V |

## Result

slow_hot gains 0.40 dB, still 0.8 dB short. At fast_hot the sink carries more than the
bleed's diode needs, the R1 drop falls to 0.41 V, the bleed goes 54 mV into triode, the
balance reads -1.19 dB and NF 5.55 dB: two rows that were met fail. Not kept.
