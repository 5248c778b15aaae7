* cell netlist with one leaf cell
.subckt half a b
r1 a b 1k
.ends half
