magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptap >>
rect 400 0 600 200
<< end >>
