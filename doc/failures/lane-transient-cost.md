# Where the lane transient spends its CPU time

The lane transient is one ngspice run of the whole `rx_top` over 95.4 ns. The receiver holds 3,148 MOSFETs and 150 poly resistors of the kit, and with the devices' inner nodes the matrix has 20,297 equations. We replayed the typical and slow lane decks of the sign-off run of commit 0b919c0 outside the sign-off, with ngspice-45 and the sign-off's start-up settings (HSPICE-compatible mode, one thread), one run to a core while other jobs shared the machine. Both replays gave the stored waveforms bit for bit. Every figure here is from the schematic, and the CPU times are user plus system time of the ngspice process.

## The split

| | typical | slow |
|---|---|---|
| CPU time, whole run | 1,104 s | 992 s |
| netlist reading, expansion and parsing | 65 s | 47 s |
| operating point | 9.5 s | 12 s |
| transient | 1,032 s | 936 s |
| of which device evaluation (matrix load) | 759 s | 680 s |
| of which KLU factor and solve | 118 s | 108 s |
| of which truncation error checks | 32 s | 30 s |
| of which the rest, storing every node included | 124 s | 119 s |
| accepted and rejected time points | 11,574 and 1,926 | 11,202 and 2,050 |
| Newton iterations in the transient | 55,428 | 50,376 |
| peak memory | 3.8 GB | 3.8 GB |

The kit's BSIM4 models dominate, at about 14 ms an iteration for the whole receiver, and each time point takes about four iterations. A 12 ns run of the typical deck (the 10 ns lead-in and 2 ns of data) spent 120 s in the transient, or 10 s a nanosecond, close to the 10.9 s of the rest of the run. The quiet lead-in therefore costs about as much as data, because the clocks run through it.

The same work does not always cost the same. A second replay of the typical deck, identical to the last bit, took 1,051 s instead of 1,104 s, and loading the netlist took 46 to 75 s in the runs below as the number of other jobs changed. Differences of about 5 % between single runs are therefore noise.

## Netlist expansion

The expansion cost comes from the 512 devices of the 64 `pi_unit` instances, whose sizes are expressions of the instance parameters (`w={wp}` and so on). Every other device of the lane has numeric sizes. The kit defines each MOSFET as a subcircuit with a set of binned model cards, and we take it that ngspice drops the unused bins while reading only when W and L are numbers, so each expression-sized device keeps its whole set. A profile of the load showed half of the time in string comparisons, which fits a lookup that grows with the number of cards. The figures below are from decks that stop after loading, with the typical models.

| netlist | CPU time to load |
|---|---|
| 1,000 MOSFETs with numeric sizes, flat | 2.9 s |
| 2,600 MOSFETs with numeric sizes, flat | 7.6 s |
| 1,024 MOSFETs in 512 inverter subcircuits with numeric sizes | 2.0 s |
| the same inverters sized by subcircuit parameters | 23 s |
| 2,560 MOSFETs in inverters sized by subcircuit parameters | 146 s |
| the lane | 47.6 s |
| the lane with each `pi_unit` weight written as its own subcircuit with numeric sizes | 10.6 s |

We know of no ngspice setting that changes this and tried none beyond `ng_nomodcheck`, which is already set. Writing the sizes as numbers removes it, but that changes the cell netlist, and the results are then no longer bit for bit the same (see below).

## What limits the step

The step ceiling of 20 ps holds only 886 of the 11,574 steps at typical. After every corner of a source (the bench phases and the transmitters' PWL edges) ngspice drops to first order and cuts the step to a tenth of the shorter of the last step and the gap to the next corner, and 3,557 steps lie within 5 ps after such a corner. One step in seven is rejected. In the 12 ns run, which saved every node, we estimated the truncation error of every node from its third difference and took the worst node at each step shorter than 10 ps. Of 732 such steps, 283 were set by nodes of the four interpolators, 131 by the bench phase inputs, 90 by the divider, and most of the rest by the demultiplexer, the slicers and the clock buffers. 166 of them fell on the inner body nodes of the kit's devices.

## Settings tried

Each candidate ran the full typical deck, and the first ones the full slow deck as well, and was compared with the stored waveforms of the sign-off run. The limits are 0.3 ps on every rising crossing of `ck0b` and `ck180b`, 0.5 mV on the eye at those crossings, identical `dout` bits at every `clk250` edge (22 edges of 24 bits) and 0.5 % on the mean supply current.

| setting | corner | CPU time | `ck0b` | `ck180b` | eye | bits changed | supply | verdict |
|---|---|---|---|---|---|---|---|---|
| `.save` of the 39 vectors the bench reads | typical | 1,034 s | 0 | 0 | 0 | 0 | 0 | kept |
| `.save` of the 39 vectors the bench reads | slow | 976 s | 0 | 0 | 0 | 0 | 0 | kept |
| `bypass=1` | typical | 971 s | 0.66 ps | 0.91 ps | 2.3 mV | 9 | +0.10 % | rejected |
| `bypass=1` | slow | 910 s | 0.79 ps | 1.15 ps | 2.6 mV | 15 | -0.16 % | rejected |
| `trtol=10` | typical | 959 s | 0.73 ps | 0.90 ps | 0.78 mV | 1 | 0.00 % | rejected |
| `method=gear` | typical | 1,261 s | 1.27 ps | 1.19 ps | 2.8 mV | 16 | +0.02 % | rejected |
| step ceiling 40 ps | typical | 1,050 s | 1.13 ps | 0.92 ps | 0.51 mV | 0 | 0.00 % | rejected |
| `pi_unit` sizes as numbers | typical | 1,090 s | 0.20 ps | 0.17 ps | 0.36 mV | 0 | 0.00 % | |
| `pi_unit` sizes as numbers | slow | 931 s | 0.43 ps | 0.54 ps | 0.29 mV | 0 | 0.00 % | rejected |

The `.save` line leaves the solution untouched, so the waveforms come out identical. It removes 31 to 35 s from the rest of the transient at both corners (88 s against 119 to 124 s) and 1.3 GB of memory (2.5 GB instead of 3.8 GB). Whole runs measured 17 to 70 s less at typical, against the two replays, and 16 s less at slow, which is within the noise of a shared machine. With multiple `.save` lines, as the deck writer would emit them, a 12 ns typical run matched the stored waveforms exactly.

Every other candidate changes the sequence of time steps, and the clock crossings then move by 0.2 to 1.3 ps. The numeric `pi_unit` sizes describe the same circuit, yet they moved the slow crossings by 0.54 ps. The limit of 0.3 ps therefore lies inside the run's own numerical scatter, and a step-control setting is unlikely to meet it at every corner. A setting of that kind can only be judged against a looser limit or against a reference that is itself converged. We did not try `chgtol`, `reltol` or any KLU setting, because they too act on the step sequence or the Newton iterates.

With the `.save` line the four lane transients should cost about 2 CPU-minutes less in all, which does not by itself bring the second CI run within the budget. Numeric sizes in `pi_unit` would save another 38 to 55 s of loading a corner, and probably shorten the other decks that include the interpolators, but they move the slow figures beyond the limits above.

## Later changes

The interpolator units now have numeric sizes, after all, because the block decks of benches `lane` and `model` no longer share their runs and load the slices once more each (`doc/failures/lane-shared-block-runs.md`). The lead-in is now 6 ns in place of 10 ns, which leaves 4 ns after the 2 ns of settling for the baseline figure and the first words, and takes about 4 % off the lane transient.
