* a subcircuit called with too few nodes
.subckt two a b
r1 a b 1k
.ends
x1 a two
v1 a 0 1
.control
op
print v(a)
.endc
.end
