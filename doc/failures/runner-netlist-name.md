# The runner overwrote the sign-off's netlist with itself

When bench `rl` became a command bench through `benches/run.sh`, its first run under the sign-off stopped with `cp: ... cells.spice and ... cells.spice are the same file`. The sign-off writes the bench's leaf cells to `cells.spice` in `$SIGNOFF_DIR`, and the runner, run in that same folder, wrote its own cell file under the same name. Decks run by `run_deck` never met it, because they run in a folder of their own below the bench's.

The runner now writes `netlist.spice`, and the unit tests of the runner read that file. The sign-off's `rl` at typical then gave 26.892 dB, as the deck bench had.
