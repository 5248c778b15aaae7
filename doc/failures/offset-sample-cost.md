# Offset bench: a sample cost ten times its budget

The first offset bench took 191 to 338 CPU-seconds a sample against the 20 of the budget. About a dozen separate transients made up a sample, and each paid for an operating point with gmin stepping, a nanosecond of hold and a decision window at its end. A nanosecond of transient cost 2 to 3 CPU-seconds, and reading the netlist took 11 to 25 CPU-seconds, because every kit MOSFET brings its own model cards and ngspice spends time on them that grows with about the square of their number. The DAC's two switch trees alone held 248 of the deck's 866 MOSFETs.

The bench now runs a sample as one transient that halts at the end of each probe segment and resumes after the trims and the probe have been altered. The DAC is cut down to the devices that conduct at code 0 (42 of 266 MOSFETs). On the seed 1 deck that took the netlist from 22 to 14 CPU-seconds, and a 5 ns transient took 13.3 CPU-seconds with the full DAC against 7.5 with no DAC devices at all. A sample then cost 68 to 100 CPU-seconds at typical with mismatch.

In a second round the bench ran ngspice in the sign-off's HSPICE-compatible mode, which reads the netlist in about 2 CPU-seconds instead of 16 to 18, and each sweep ended with the last decision it needed instead of a fixed margin and a period at a time. KLU and a stand-in for the window comparator made a time point cheaper. Side by side on the same load, seeds 1 to 5 then took 51 to 59 CPU-seconds against 71 to 82. The budget is still not met, and what is left is set out in the offset bench note.
