# Bench control script

Several parts of the first `benches/demux.sp` failed before it gave a figure.

- The first run took 6 CPU minutes for 60 ns (13,934 time points), because ngspice limits the step to TSTEP when no TMAX is given. `tran 5p 60n 0 20p` keeps the 5 ps grid for `linearize` and needs about 5,000 points.
- Vectors made with `let` before `linearize` are not visible in the new plot, and every `meas` prints a `name = value` line of its own that reads like a figure. The reference edges, the power and the margins are therefore all computed from the linearized vectors, with the edge times interpolated between grid points.
- `pat_$o[m + 4 * k]` is read as an index into the list variable `o`. The pattern is copied to a plain vector first.
- A `shell` line loses its quotes, its backslashes and the spaces around `=`, so it cannot print `name = number`. The MOSFET count is read with backquote substitution into a variable and printed by `echo`.
- `listing e` wrote a 211 MB file, because every SKY130 instance carries its own model card. The count now comes from `show m : l`, whose device names start with `m.xdiv` or `m.xdm_`.
