* an include file that is not there
.include runs_no_such_file.spice
r1 a 0 1k
v1 a 0 1
.control
op
print v(a)
.endc
.end
