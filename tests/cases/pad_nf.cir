* matched 6.02 dB pi pad, 50 ohm in and out, loss L = 4
vs src 0 dc 0 ac 1
* dtemp holds the source noise at 290 K (16.85 C) at any .temp
rs src in 50 dtemp={16.85-tc}
* shunt 150 ohm and series 37.5 ohm, so 150 || (37.5 + 150 || 50) = 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
* noiseless load, so F counts only the source and the pad
rl out 0 50 noisy=0
