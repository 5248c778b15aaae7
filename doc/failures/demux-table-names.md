# Timing table could read a row from the wrong vector

The timing table of `benches/demux.sp` was moved into `benches/demux_timing.ctl`, which the bench includes, so that the known-answer tests in `tests/test_demux_table.cpp` run exactly the code of the bench on plain pulse waveforms. Those tests found three ways in which the table could time a row against the wrong data without stopping the run.

A node named like one of the table's own vectors was overwritten. The loop keeps its work in vectors called `step`, `x`, `d`, `r` and so on, and `let step = ...` replaces a node vector `step` of the linearized plot. With a test clock named `step` in row 7, the row reported a hold of 0 ps from the leftover data of row 6, and ngspice printed no error. No node of the demultiplexer bench has such a name, so its figures were not affected. The table now keeps a list of every vector that it writes (`work_vectors`) and fails a row that names one. A unit test checks that every `let` of the file is on the list.

A garbled group or period word (`four`, `fast`) only printed an error and left the value of the previous row in place. The bench still failed, because `benches/run.sh` rejects any log with an error line, but the table itself went on. The group word is now compared with 1 to 6 as text, and the period is cleared before it is read and must be positive.

An `if` on an undefined vector is false in ngspice 45 and takes the `else` branch without stopping. A missing input such as `index` or `tend` therefore skipped the checks that used it. The inputs are now checked through a flag that is cleared first and must come out true, and a missing `table` list is caught with `$?table`.

The demultiplexer bench gives the same figures as before at typical (schematic): 0 bit errors of 320, setup 1641.75 ps, hold 1665.46 ps, inner margin 117.564 ps.
