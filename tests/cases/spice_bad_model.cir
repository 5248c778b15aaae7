Missing model for the ngspice runner test
v1 a 0 1
m1 a a 0 0 nosuchmodel w=1 l=1
r1 a 0 1k
.tran 10p 1n
.control
run
.endc
.end
