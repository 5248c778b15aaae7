# Lane netlist expansion is slow

The kit's continuous models define every MOSFET as a subcircuit with its own set of binned model cards. When a lane was first run, ngspice spent minutes reading the netlist before the operating point, so we keep the full `rx_top` only in the lane transient itself. The step-response and calibration decks instantiate the pads, the `afe` cell and the eight slicers (which load the eye nodes) and take seconds.

The first figures in this note (about 170 s of expansion and 45 s of parsing, and 1,000 flat MOSFETs in 14 s) were not reproduced later. Replays of the typical and slow lane decks of the sign-off run of commit 0b919c0 spent 47 to 65 s loading the whole netlist, and 1,000 flat MOSFETs with numeric sizes loaded in 2.9 s (`doc/failures/lane-transient-cost.md`). What grows faster than the device count is the 512 devices of the `pi_unit` instances, whose sizes are expressions of subcircuit parameters: written with numeric sizes, the same lane loads in 10.6 s. The cell keeps its parameters for now, because the numeric form moves the slow lane's clock crossings by up to 0.54 ps through a different time-step sequence, and the saving is under a minute a corner.

Once benches `lane` and `model` could no longer share their block runs, the loading cost came back in every deck that holds the interpolators, so the units now have numeric sizes, one subcircuit for each of the eight scales. Four slices with their buffers load in 8 CPU-seconds instead of 32 on the shared machine of the working tree of e61a117, and the interpolator bench gave the same phase at all 64 codes. The lane's clock crossings may move by a few tenths of a picosecond through the step sequence, as the replays above showed, and the lane's figures in the README come from runs with the numeric sizes.
