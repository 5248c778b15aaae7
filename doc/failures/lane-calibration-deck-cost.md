# Calibration check cost five CPU-minutes

The front-end deck that checks the eye nodes with `cal_en` asserted (finding R5) ran 30 ns at the default step ceiling and took 291 CPU-seconds at typical, more than half of the block benches together. The options of the pulse deck (KLU, 1 TΩ shunts and a 10 ps ceiling) stopped it after 0.1 ps with "timestep too small" on a node of the near-end channel trace.

Fix: the deck keeps the default solver and sets a 10 ps ceiling. It then took 67 CPU-seconds at typical and left 0.016 mV peak-to-peak at the eye nodes, against 0.016 mV at the default ceiling.
