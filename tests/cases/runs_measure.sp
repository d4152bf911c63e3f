* a measure that finds no crossing
r1 a 0 1k
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
.control
tran 0.1n 10n
meas tran cross when v(a)=2 rise=1
print v(a)[5]
.endc
.end
