# Slicer: uneven trim steps

With bits 0 and 1 made as pairs (a wider varactor on the selected side and a 0.42 um one on the other) the trim was monotonic, but steps ranged from 0.13 to 6.1 mV at typical. Each pair adds about 1.4 fF of common-mode load when switched on, which scales down the offset set by the larger bits by up to 10% at high codes. A third varactor on each side, gated by the bit input and sized to the mean of the pair, now holds the common-mode load constant. Bits 3 and 4 were then widened to restore binary weights. The steps now run from 1.63 to 2.75 mV.
