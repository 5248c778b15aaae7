# Lane netlist expansion takes three minutes

The kit's continuous models define every MOSFET as a subcircuit that carries its own binned model cards with parameter expressions, so each instance brings its own copy of about sixty model cards. For the lane's roughly 2,600 MOSFETs ngspice spends about 170 s expanding the netlist and 45 s parsing it, and grows to 2.7 GB, before the operating point starts. The cost grows faster than the device count (1,000 flat MOSFETs take 14 s, 2,000 take 84 s).

We keep the full `rx_top` only in the lane transient itself. The step-response and calibration decks instantiate the pads, the `afe` cell and the eight slicers (which load the eye nodes) and take seconds.
