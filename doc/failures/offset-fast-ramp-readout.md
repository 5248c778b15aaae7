# Offset bench: read-out error on fast ramps

To save time we tried ramps of 32 mV/ns for the offsets at code 0 and at full scale. On seed 1 the switching points then differed from a 4 mV/ns run of the same netlist by up to 3.5 mV, and the two full-scale shifts of slicers that are built and wired alike differed by 5 mV at slow_cold without mismatch. Between the two decisions of a pair 32 mV apart, several other slicers flip as well, and their kicks on the shared eye nodes change the input of the second decision by a few millivolts that the read-out takes for part of the ramp. Reading the regeneration nodes at 150 mV instead of 50 mV did not help.

The offsets at code 0 and full scale are now read on 16 mV/ns ramps, the codes near zero on 8 mV/ns and the residual on 4 mV/ns. At 16 mV/ns the points stay within 2 mV of the 4 mV/ns run. An 8 mV/ns run differs from it by as much, so we take 2 mV as what a ramp on the shared eye nodes can tell apart.
