# The gain's ceiling

The gain from the die pad into the mixer is

    G = 2 gm_CG |Z_mixer| (|Y_mixer path| / |Y(CGD)|) |v(X)/v(RFIN)|

gm_CG is set by the match against the capacitance at RFIN: with 650 to 700 fF there, the
window's 45 ohm floor allows at most 15 to 16 mS (the wall, where a 46 ohm match has no
solution, is 1/(2 R w) = 709 fF). At CGD the mixer path (6.7 mS and ~130 fF) shares the CG
current with about 2 mS of other conductance (M_CG's drain 45 %, R1 36 %, the bleed 19 %) and
~175 fF of drains and wiring, a share of 0.70 (-3.1 dB). C_IN loses 0.3 dB. With 146 ohm of
mixer, 2 x 16.3 mS x 146 ohm is 13.5 dB, and the losses leave 10.1 dB at tt. slow_hot loses
0.5 to 1 dB more to the stack at 1.08 V, where M_CG and M_SRC are near triode.

10 dB at slow_hot needs about 0.8 dB more: the other conductance and capacitance at CGD
halved (a cascode does not fit 1.08 V, and the kit has no inductor model), or ~100 fF less at
RFIN (the pad and C_IN's bottom plate alone are ~155 fF). gain-e3.md, gain-e7.md, gain-h2.md,
gain-g1.md and gain-target.md are the attempts; the best kept, G1, reads 9.23 dB at slow_hot
on the extracted core.
