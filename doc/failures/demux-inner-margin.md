# Inner margin of the generated bench missed the hold latches

When `benches/demux.sp` was rewritten with generated stimulus and one timing table, its inner margin at typical rose from 117 ps to 346 ps, while the bit errors, setup and hold stayed as before. The circuit had not changed, and neither bench reported a failure.

We ran both decks at typical (schematic) with every row of the timing check printed. The 22 rows of the first stage and the divider hand-overs agreed within 5 ps, so the new PRBS stimulus was not the cause. The 24 hold-latch rows did not agree. `odd_hold`, `c_hold` and `d_hold` are open while div2 or div4 is high, so their inputs must be timed against the falling edge, when the latch closes. The hand-written checks did this, but the table kept only the reference clock, the data node and the period, and its loop always looked for a rising edge. Against the rising edge each latch input changes about half a period away (at least 785 ps of setup on the div2 latches), so the race stopped counting, and the first-stage setup of `q_e270` against `div2_270` became the worst row.

| Bench, typical, schematic | Inner margin | Worst row |
|---|---|---|
| hand-written checks (commit c4d8f55) | 117 ps | `xdm_e90.c` hold against div4_90 falling |
| generated, table without edges (commit 5e3ca2c) | 346 ps | `q_e270` setup against div2_270 rising |
| generated, table with edges | 118 ps | `xdm_e90.c` hold against div4_90 falling |

The figure of 117 ps is the right one. It is the div4b inverter delay plus the flop delay, as the design intends, and the circuit was left as it was.

Each row of the table now names its edge (`rise` or `fall`) and its group, and the retiming flops, the slicer delay and the second-stage flops are checked in the same table. A row fails the run if its edge is neither `rise` nor `fall`, if its reference has no such edge after 16 ns or does not repeat after the stated period (within 20 ps), or if its data node does not change in the checked window. A short row, a group number outside 1 to 6 and a group without rows also fail. Both vectors are cleared before a row is read, because a misspelt node name only makes ngspice print an error and keep the previous vector. The data crossings are now interpolated between the 5 ps grid points like the clock edges, which moves the retiming setup and hold by up to 5 ps.
