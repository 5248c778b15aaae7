* cell netlist holding a stand-in for a drawn afe of two ports
.SUBCKT afe a b
r1 a b 4k
.ENDS afe
