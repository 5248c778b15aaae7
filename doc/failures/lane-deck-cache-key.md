# The deck cache shared nothing under the sign-off

The first clean-clone CI run with the deck cache (commit 6382656, stopped part way) showed bench `model` spending 187 to 212 CPU-seconds on block benches at every corner, as much as bench `lane` beside it. Both ran the same decks on the same cells, yet no run was restored.

The sign-off writes the cells of each bench into that bench's own `cells.spice`, whose first line is a comment naming the bench ("* The cells of bench lane", "* The cells of bench model"). The key hashed the netlist as it stood, so the two benches never had a key in common.

The key now reads the sign-off netlist, the corner's models and `spice/*.sp` without their comment lines, and names the sign-off files by their role rather than by the file name that the sign-off picks. A unit test holds two netlists that differ only in that first line to one key, and one that differs in a device to another. In the CI run of commit ba2b5b5, bench `model` took its block runs from the cache at three corners and spent 1.9 CPU-seconds on them at the fourth.

The cache itself was removed later. Benches may share no results, and each figure must come from the bench's own simulations in its own folder, so bench `model` now runs every block deck again at each corner. The block decks of one bench run side by side instead, one ngspice to a deck in its own folder (`doc/failures/lane-shared-block-runs.md`).
