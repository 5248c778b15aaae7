leaf cell from the cell netlist, levels above appended from the tree
v1 in 0 1
x1 in 0 half
.control
op
let current_ma = -1000 * i(v1)
echo "current_ma = $&current_ma"
.endc
.end
