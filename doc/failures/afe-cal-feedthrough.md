# Tail steering alone left 100 mV of data on the eye nodes

With cal_en asserted the tails moved to the dummy pair as intended, but the 1 GHz square wave at the pads still showed 102 mV peak to peak at the eye nodes (afe_cal, typical). The residue was a spike on every edge, decaying with the 100 ps time constant of the eye nodes.

The cause is the gate-drain overlap of the 80 µm signal pair, about 16 fF per side. With 400 mV steps in 40 ps at the pads, it injects 6 fC into each eye node even with no current in the pair.

We put a cascode between each signal-pair drain and its eye node, with the gate on the complement of cal_en. During calibration the cascodes are off, so the pads reach the eye nodes only through an off transistor. The leak fell to 0.09 mV at typical and at most 0.14 mV at every corner. The cascodes cost no headroom worth mentioning, because their gates sit at vdd in normal operation, and they cut the Miller capacitance that the pair shows at the pads.
