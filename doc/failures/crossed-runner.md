# Crossed-corner runner read decks from the wrong tree

The first `benches/crossed.sh` passed each deck path to `benches/run.sh` as given, relative to the caller's directory, while the cells and corner files came from the tree that holds the script. Started from a clean export of the committed tree with decks named from the project root, it would have mixed the export's circuits with the working tree's benches. It also had three smaller faults. `benches/demux.sp` failed for want of its stimulus, because the runner cleared the run folder and never called `demuxgen`. A bench that ended cleanly but printed no figure (for example `benches/rl.sp` when its sweep gives no finite number) was listed as run. The CPU time of a run was not kept.

The runner now changes to its own project root and refuses a deck that is not there, so an export runs only its own files. It calls `build/bin/demuxgen --dir` on the run folder before the demultiplexer bench, fails a run that prints no `name = number` line, and writes the user and system seconds of each run to `cpu.txt`. `CORNERS` limits a run to some of the crossed corners.
