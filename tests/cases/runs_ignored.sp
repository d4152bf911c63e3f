* a line that ngspice replaces with a comment
r1 a 0 1k
v1 a 0 1
& r2 a 0 1k
.control
op
print v(a)
.endc
.end
