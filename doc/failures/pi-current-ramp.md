# Interpolator ramps set by transistor current

The first cut slowed each selected phase with weak tri-state inverters charging the unit gates. At typical the ramps were close to 350 ps, but at the slow corner the drive fell so far that the ramps only swung between 0.69 and 1.75 V, and the output lost whole edges. Transistor current spreads by more than 2:1 from slow to fast, so any ramp defined by a current swings too much or too little at one end.

Fix: the selected phase now drives a strong NAND into a 2.5 kohm res_high_po resistor, and the ramp is the RC of that resistor with the unit gates. The ramp (90 to 10% of its swing) moves only from about 280 to 330 ps over the four corners.
