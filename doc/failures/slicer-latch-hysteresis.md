# Slicer: hysteresis from the output latch

A NAND SR latch driven straight from the regeneration nodes, and later pfet output drivers on the same nodes, made the slicer favour its previous decision. The switching point moved by 3 to 15 mV between a preceding +50 mV and -50 mV decision, and with 5 mV inputs the output could stay stuck. The cause is that a gate whose drain sits on q or qb loads its regeneration node differently for each stored state. The regeneration nodes now drive only two equal inverters, and the latch is built from nfet pull-downs, nfet followers and a keeper behind them. The hysteresis is now below 0.13 mV at typical.
