subcircuit half from the cell netlist and again in the bench
v1 in 0 1
x1 in 0 half
.subckt half a b
r1 a b 2k
.ends half
.control
op
let current_ma = -1000 * i(v1)
echo "current_ma = $&current_ma"
.endc
.end
