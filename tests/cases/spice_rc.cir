RC step for the ngspice runner test
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 4n 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(in) v(out)
meas tran t50 when v(out)=0.5 rise=1
meas tran vend find v(out) at=4n
let tau = 1e-9
echo "tau = $&tau"
.endc
.end
