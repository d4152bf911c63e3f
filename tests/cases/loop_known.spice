* known loop for the loop-gain measurement: T = 500 / ((1 + jf/1 MHz)(1 + jf/1 GHz))
.param vt=1 it=0
vprobe y x dc 0 ac {vt}
iprobe 0 x dc 0 ac {it}

* forward path: inverting transconductor into r1 c1, buffer, ro into the load at the break
gm m 0 y 0 0.01
r1 m 0 100k
c1 m 0 1.59155p
e1 xi 0 m 0 1
ro xi x 1k
rl y 0 1k
cl y 0 318.31f

.control
ac dec 100 1e5 1e12
let vx = v(x)
alterparam vt = 0
alterparam it = 1
reset
ac dec 100 1e5 1e12
let ix = i(vprobe)
let vx1 = ac1.vx
set wr_singlescale
set wr_vecnames
wrdata $loopfile vx1 ix
.endc
.end
