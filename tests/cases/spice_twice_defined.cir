subcircuit half defined twice, 1 kohm and then 2 kohm
v1 in 0 1
x1 in 0 half
.subckt half a b
r1 a b 1k
.ends half
.subckt half a b
r1 a b 2k
.ends half
.control
op
let current_ma = -1000 * i(v1)
echo "current_ma = $&current_ma"
.endc
.end
