* a deck that runs cleanly
r1 a 0 1k
v1 a 0 1
.control
op
print v(a)
.endc
.end
