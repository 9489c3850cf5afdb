# Gain attempt: the trim aimed lower in the window

## Change

The trim procedure aimed at 40 to 50 ohm in 1 ohm steps instead of 46 ohm, on the design of
gain-g1.md. A lower Re(Zin) is a larger gm_CG and so more gain, paid for in S11 and in the
margin to the window's 45 ohm floor.

## Run

Run W1: benches/window.tcl (`make datasheet`'s window bench) at the four corners, extracted
core with the schematic bias, 2026-12-24. Gain at each target (code found, Re(Zin) reached):

| target | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 43 ohm | 10.38 dB (19, 43.2 ohm) | 10.39 dB (31, 43.0 ohm) | 9.36 dB (18, 43.2 ohm) | 10.08 dB (10, 43.0 ohm) |
| 44 ohm | 10.15 dB (17, 44.2 ohm) | 10.24 dB (29, 43.9 ohm) | 9.37 dB (17, 43.9 ohm) | 9.80 dB (8, 44.3 ohm) |
| 45 ohm | 10.02 dB (16, 44.8 ohm) | 10.07 dB (27, 44.9 ohm) | 9.36 dB (16, 44.7 ohm) | 9.63 dB (7, 45.1 ohm) |
| 46 ohm | 9.74 dB (14, 46.0 ohm) | 9.87 dB (25, 45.9 ohm) | 9.23 dB (14, 46.1 ohm) | 9.45 dB (6, 45.9 ohm) |

## Result

At slow_hot the gain peaks at 9.37 dB near 44 ohm and falls below it: the larger current
takes M_CG and M_SRC out of saturation, NF rises (5.53 dB at 43 ohm) and the balance moves
(-0.17 dB at 43, -1.44 dB at 40 ohm). At tt 10 dB needs Re(Zin) under 44.8 ohm, outside the
trim row's 45 ohm floor. No target meets the gain row at every corner; 46 ohm is kept.
