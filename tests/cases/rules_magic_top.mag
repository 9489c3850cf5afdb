magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 6000 0 10000 4000
<< ndiff >>
rect 1000 1000 2800 3000
<< pdiff >>
rect 6400 1000 6600 1200
<< metal1 >>
rect 0 4000 1000 4100
rect 0 4146 1000 4186
<< metal2 >>
rect 0 6000 4000 8400
rect 0 8522 4000 8622
<< metal7 >>
rect 12000 0 13200 12000
rect 14220 0 14820 12000
use rules_magic_tie rules_magic_tie_0
timestamp 0
transform 0 -1 200 1 0 -400
box 400 0 600 200
<< end >>
