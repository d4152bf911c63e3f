* an undefined parameter
r1 a 0 {rval}
v1 a 0 1
.control
op
print v(a)
.endc
.end
