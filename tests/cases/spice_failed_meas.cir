Failing measurement for the ngspice runner test
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 2n
.control
run
meas tran t50 when v(out)=5 rise=1
.endc
.end
