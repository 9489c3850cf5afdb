# Gain attempt G1: the bleed at L 0.25 um

## Change

The bleed M_BLD (96 um) and its bias diode MDBL at L 0.25 um instead of 0.5 um, and their
degeneration RBLD and RDBL 1.5 times longer (1 x 4.2 um units). The shorter bleed needs less
Vdsat, so the R1 drop leaves M_CG in saturation at every corner. It was the best of the 23
sizing variants of the third plan review (lentacal plan review, third round, G1): CS size with
and without R2, current density, R1, bleed length and degeneration, coupling and C_IN size,
M_CG length, Miller neutralisation. Adopted.

## Run

Run A1: `signoff sim signoff/lentacal.toml rf` (extracted core, schematic bias) and
`rf_schematic` at the four corners, on the commit that adopts it, 2026-12-24.

| corner | code | gain, extracted | gain, schematic | NF, extracted | balance, extracted | M_CG margin, schematic |
|---|---|---|---|---|---|---|
| tt | 14 | 9.74 dB | 10.06 dB | 4.85 dB | -0.07 dB | +82 mV |
| slow_cold | 25 | 9.87 dB | 9.91 dB | 4.36 dB | +0.37 dB | +142 mV |
| slow_hot | 14 | 9.23 dB | 9.37 dB | 5.45 dB | +0.29 dB | +28 mV |
| fast_hot | 6 | 9.45 dB | 9.83 dB | 5.45 dB | -0.67 dB | +21 mV |

## Result

+0.05 dB at tt, +0.44 dB at slow_hot and +0.33 dB at fast_hot against run S3 (gain-e3.md), and
the fast_hot balance from -0.90 to -0.67 dB. The bleed's sink is still 66 mV into triode at
slow_hot. The gain row still misses at every corner on the extracted core, by 0.77 dB at
slow_hot.
