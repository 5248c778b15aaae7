# ESD diodes pushed the centre tap up by 60 mV

With the plain kit diodes (`sky130_fd_pr__diode_pw2nd_05v5` and `sky130_fd_pr__diode_pd2nw_05v5`) on both pads, the operating point put vcm and the pads at 1.26 V instead of 1.20 V at typical. About 20 µA per pad appeared from nowhere, although ngspice listed only picoamps in the diodes themselves.

The cause is the diodes' series resistance. It is given as `rs_int = 981e-12` and divided by the area in µm², which leaves about 1e-11 Ω, a conductance near 1e11 S. The solver then carries tens of microamps of round-off at that internal node.

We changed to the kit's ESD diodes (`sky130_fd_pr__diode_pw2nd_05v5_esd` and `sky130_fd_pr__diode_pd2nw_05v5_esd`), which set `rs_int` to zero and add a 1.1 Ω resistor. The pads and vcm now sit at exactly 2/3 vdd. Their area was reduced to 52 µm² because these models scale the junction area by 1.54.
