# Gain attempt E3: R1 current as V_SG/RV

## Change

R1's current set by the bleed diode's V_SG across RV (a narrow rppd), so that the R1 drop is a
resistor ratio times a MOS voltage rather than a difference of two trimmed currents; the VG_CG
replica drop cut to 0.05 V; the CS devices 48/48 um. Adopted, and the base of every later
attempt.

## Run

Run S3 of the design notes: `signoff run signoff/lentacal.toml`, rf on the extracted core with
the schematic bias, at the code that the trim finds at each corner.

| corner | code | gain | NF | balance | Re(Zin) |
|---|---|---|---|---|---|
| tt | 14 | 9.69 dB | 4.85 dB | -0.17 dB | 45.8 ohm |
| slow_cold | 25 | 9.86 dB | 4.37 dB | +0.35 dB | 45.8 ohm |
| slow_hot | 13 | 8.79 dB | 5.44 dB | -0.32 dB | 46.3 ohm |
| fast_hot | 5 | 9.12 dB | 5.44 dB | -0.90 dB | 46.4 ohm |

## Result

The gain row misses at every corner, by 1.2 dB at slow_hot, where the bleed's sink leaves
saturation and the R1 drop rises to 0.62 V (M_CG 68 mV into triode). With the first wire
estimates the schematic had read 10.28 dB at tt; the estimates from the first extraction took
0.9 dB of that. See ceiling.md beside this file.
