# Offset bench: a halt after every decision

When the sweeps were first made to end with the last decision they need, the transient halted after each decision of a slicer that had no switching point yet. Seed 1 then halted 68 times in 26 ns of transient, and each halt added about four time points to the run.

A sweep cannot end before every open slicer has made one more decision, so the run now halts only when the last of those decisions is complete. The same sample then halts 19 times and has 8% fewer time points (2339 against 2544), and each sweep still ends with the decision it needs.
