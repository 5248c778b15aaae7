front end taken from the cell netlist, where a drawn afe would arrive
v1 in 0 1
xfront in 0 afe
.control
op
let current_ma = -1000 * i(v1)
echo "current_ma = $&current_ma"
.endc
.end
