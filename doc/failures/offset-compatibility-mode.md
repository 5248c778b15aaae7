# Offset bench: ngspice in its default mode

The offset bench opens ngspice as a library and found no start-up file, so it ran in ngspice's default mode. The sign-off's own decks, `benches/run.sh` and the kit's start-up file all select the HSPICE-compatible mode and skip the model checks (`ngbehavior=hsa`, `ng_nomodcheck`). In the default mode, reading the netlist of one mismatch sample took 11 to 20 CPU-seconds, a fifth of the sample, because every kit MOSFET brings its own binned model cards. In the compatible mode the same deck reads in 1.5 to 3 CPU-seconds.

Without mismatch both modes give the same operating point to six digits (eye nodes and cmref on the seed 1 deck at typical). With mismatch they draw the kit's random numbers in another order, so a seed gives other mismatch values. The draws are alike in size: the 32 input devices of the eight slicers spread by 4.5 mV rms in threshold in one mode and 4.7 mV in the other.

The bench now sets both options itself before it reads the deck. A sample of the earlier runs therefore cannot be compared seed by seed with one of the later runs, only as a set.
