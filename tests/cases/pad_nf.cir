* Matched 6.02 dB pi pad (voltage ratio 1/2, 50 ohm in and out) for the
* noise-figure check.  Include after `.param tc=<circuit temperature in C>`.
* Expected F = 1 + (L - 1) T/T0 with L = 4, T the pad's temperature in K.
vs src 0 dc 0 ac 1
* Source resistor: dtemp holds its noise at 290 K (16.85 C) at any .temp.
rs src in 50 dtemp={16.85-tc}
* Pi pad: shunt 150 ohm, series 37.5 ohm; 150 || (37.5 + 150 || 50) = 50.
r1 in 0 150
r2 in out 37.5
r3 out 0 150
* Noiseless load, so F counts only the source and the pad.
rl out 0 50 noisy=0
