* an unknown command
r1 a 0 1k
v1 a 0 1
.control
op
frobnicate v(a)
print v(a)
.endc
.end
