# Lane operating point failed at slow

A 20-symbol lane at slow stopped before the transient: dynamic and true gmin stepping failed, source stepping failed with a singular matrix, and the transient operating point gave up on an ESD diode. The typical corner converged, after about 200 s of gmin stepping. The singular-matrix warnings named the internal body nodes of several MOSFETs in the interpolators and the demultiplexer.

Fix: the lane deck sets `rshunt=1e12` (1 TΩ from every node to ground, 1.8 pA at most) together with KLU. The slow operating point then converged in about 20 s, against failure with the default solver and no shunt, or with the shunt alone.
