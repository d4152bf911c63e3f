* an incomplete measure that ngspice ignores
r1 a 0 1k
v1 a 0 1
.meas tran
.control
op
print v(a)
.endc
.end
