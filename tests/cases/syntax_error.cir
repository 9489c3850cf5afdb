* Deck with a syntax error: a resistor with no value and one with a bad one.
v1 a 0 dc 1
r1 a 0 foo
r2 a b
.control
set num_threads=1
op
print v(a)
quit
.endc
.end
