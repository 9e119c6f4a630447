* divider with a call to a subcircuit that is never defined
v1 in 0 dc 1
r1 in out 1k
x1 out 0 nosuch
.control
op
print v(out)
.endc
.end
