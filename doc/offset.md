# Offset bench

Bench `offset` checks that the logic's calibration leaves every slicer within the specification's residual offset when the slicers and both CTLE pairs carry mismatch. One program, `offsetbench` (`tools/offsetbench.cpp`), builds the front end and the eight slicers on transistors, measures each slicer's offset as the calibration sees it and its trim steps, runs the calibration of the real logic (`rtl/rx_logic.sv`, Verilated) on those measurements, and then applies the logic's trims on transistors and measures what is left in normal operation. Under `signoff` it runs once per corner and once per mismatch sample, and takes the models, seed and leaf cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside it, `build/bin/offsetbench --seed N` builds the same header from `benches/corners/typical.spice` with `MC_MM_SWITCH=1` and `.option seed=N`, which is what the kit's `tt_mm` section does.

## Circuit

The deck is `offset/bench.sp`. It holds the `afe` cell (termination, vcm, bias and the CTLE with its signal and dummy pairs), the ESD cells, the common-mode window comparator, the DAC at code 0 and the eight slicers, wired to the eye nodes and thresholds as in `rx_top` with the same wire estimates (40 fF on each eye node, 50 fF on each clock). The pads see a bench transmitter at 0 V differential through 50 Ω and the 100 nF coupling capacitors. The four clock phases come from 50 Ω sources with 50 ps edges at 0, 250, 500 and 750 ps, and each slicer output drives a demultiplexer input stand-in and 10 fF. `cal_en` is driven through 50 Ω.

The DAC is cut down to what the threshold inputs see at code 0: cmref through the five selects of each tree (the project's own `dac_select` cells), the always-on mid gate, the three 0.8 pF decoupling capacitors and the wires. At code 0 no select carries current, so the mismatch of the 208 tree devices that are left out cannot move a threshold. The ladder and its two mirrors only add their current difference to cmref, which moves the common mode of all thresholds by about a millivolt. This keeps 42 of the DAC's 266 MOSFETs, and the reason is cost (see below).

The window comparator senses the eye nodes through 200 kΩ a side and draws no DC current from them, so it changes no offset. It costs about 1 CPU-second of netlist reading and 4% of each nanosecond, and it is kept so that the eye nodes carry the same load as in `rx_top`.

The only addition is the eye probe. A bench source drives each eye node through 20 kΩ, which is 2% of the load seen by the 400 Ω CTLE loads. Before the transient, an operating point in each mode with the probe resistors at 1 TΩ gives the eye nodes' own levels, and the probe sources are centred on them, so at the centre the probe carries no current and the eye nodes keep the offset that the CTLE gives them. A third operating point gives the probe's gain.

## Switching points

A whole sample runs as one transient in one ngspice session (`libngspice`, opened at run time), so the mismatch is drawn once and the transient's operating point is found once. The run halts at the end of each probe segment. The program then reads the decisions, alters the trims, `cal_en` and the probe waveform ahead of the halt, and resumes. ngspice reports the first halt as "Too many iterations without convergence" and the later ones as a pause, and the run goes on unharmed from each, so the program judges a halt by the time vector.

A segment jumps the probe to its start in 0.1 ns, waits 1 ns for the eye nodes to settle (with the CTLE's output pole they follow the probe with about 0.2 ns), and then ramps the eye-node differential linearly while every slicer decides once a nanosecond on its own phase, as it does in the lane. The input of a decision is the eye-node differential averaged over the clock period centred 25 ps after its clock edge. The average leaves out the kicks of the slicers, which move the eye nodes by a few millivolts during each evaluation, and keeps the static level that the CTLE and the probe set. A decision counts only when that period lies inside the settled part of the ramp. A ramp starts one clock period below the lowest predicted point, so that every phase decides at least once below its own point. It then carries on one period at a time, without a jump, until every slicer has read high. A slicer that reads high from the start gets a segment of three periods below.

For each slicer we find the two consecutive decisions that go from low to high and read its switching point from their regeneration nodes. While the difference of `regen_n` and `regen_p` is small it is linear in the input, so we take both traces at the first instant where the larger reaches 50 mV with the two of opposite sign, and interpolate the input at which the difference would be zero. Where the larger trace saturates before the smaller one changes sign, the smaller one lies close to the switching point and its own input is taken (`nearer_reads`). A decision is read 450 ps after its edge, just before the clock falls, and counts from a 0.15 V split of the regeneration nodes. One that has not split that far lies within microvolts of its switching point, so its input is taken as the point (`metastable_reads`).

We chose ramps over a bisection of the probe because the eight slicers share the eye nodes. A bisection serves one slicer a step, while a ramp serves all eight at once.

## Steps

1. **Calibration mode, code 0.** `cal_en` high, every trim at 0, a 16 mV/ns ramp over ±32 mV about zero differential, where the slicers' own offsets lie. The switching point `x(0)` against the centre `d` (the differential that the dummy pair and the loads leave) gives the offset that the calibration sees, `f(0) = d - x(0)`. A positive `f` reads more than half ones and needs a positive code.
2. **Full scale.** All trims at +31, then at -31, each on a 16 mV/ns ramp over ±4 mV about the predicted points. `x(+31) - x(0)` and `x(0) - x(-31)` are the offsets that the trim cancels on each side.
3. **Code near zero.** From a linear model through the three points, each slicer gets the code next to its zero that is not measured yet, and all eight are measured on one 8 mV/ns ramp.
4. **Logic.** `build/bin/offset_harness` clocks the Verilated `rx_logic` from reset with `cm_ok` high and feeds it the decisions of each slicer at the trims and `cal_en` that the logic drives, three cycles late. A decision is high when `f(k)` (linear between the measured codes) less the threshold at the logic's DAC code (14 mV a code, upper slicers above and lower slicers below) plus Gaussian noise of 1.5 mV rms is positive. The noise is seeded from the sample. The trims are read when `cal_en` falls, with the calibration flags from the status register.
5. **Normal operation.** `cal_en` low, the logic's trims applied, the probe at the centre of this mode, a nanosecond for the tails to settle, and a 4 mV/ns ramp over ±4 mV about the predicted points. The residual of each slicer is the centre differential of this mode (the signal pair's offset at zero differential at the pads) less its switching point.

The codes near zero and the residual get slower ramps than the first steps because of how far apart the two decisions of a pair lie. Between them other slicers flip as well, and their kicks on the shared eye nodes move the read-out. On seed 1 the points of 16 mV/ns and 8 mV/ns ramps differed from those of a 4 mV/ns run of the same netlist by up to 2 mV, and those of 32 mV/ns ramps by up to 3.5 mV. We therefore take about 2 mV as the uncertainty of a single offset, trim shift or residual. A 10 ns wait after `cal_en` fell moved the residuals by 0.2 mV at most against the 1 ns that the bench allows. These comparisons were made before the CTLE gained its output pole (commit 46189a7) and were not repeated after it.

## Figures

| Figure | Meaning |
|---|---|
| `residual_mv` | largest residual of the eight slicers, positive (row `offset`, max 10 mV, 20 samples) |
| `trim_range_mv` | smallest of `trim_up` and `trim_down` over the eight slicers (row `trim_range`, min 40 mV) |
| `residual_N_mv` | slicer N in normal operation with the logic's trims, positive when it reads high at zero input |
| `cal_offset_N_mv` | `f(0)`, the offset that the calibration sees through the dummy pair |
| `trim_up_N_mv`, `trim_down_N_mv` | shift of the switching point from code 0 to +31 and to -31 |
| `trim_code_N` | the logic's signed code; `trim_code_noiseless_N` is what a noise-free search on the measured models would give |
| `dummy_eye_mv`, `signal_eye_mv` | eye-node differential at zero input in calibration and in normal operation |
| `cal_status`, `cal_flagged`, `cal_cycles` | the logic's status after calibration (3 is acquisition), its range flags and the cycles with `cal_en` high |
| `clock_cycles`, `segments` | nanoseconds simulated and probe segments run |
| `nearer_reads`, `metastable_reads` | switching points taken from a single decision's input, as described above |
| `netlist_cpu_s`, `measure_cpu_s`, `cpu_s` | CPU-seconds of the sample until the netlist is read, until the calibration-mode points are measured, and in all, the harness included |

## Results

The figures below come from `signoff sim signoff/jaspra.toml offset --corner typical --samples 20 -j 2` on commit 86f663a, run from a clean copy of that commit (schematic, estimated wire loads, typical with the kit's mismatch). All 20 samples finished.

| Sample | `residual_mv` | `trim_range_mv` | `dummy_eye_mv` | signal less dummy, mV | largest `cal_offset`, mV | CPU-s |
|---|---|---|---|---|---|---|
| 1 | 3.04 | 64.9 | -3.18 | -0.58 | 21.5 | 94 |
| 2 | 3.56 | 66.0 | -5.22 | 1.65 | 12.9 | 85 |
| 3 | 2.40 | 65.9 | -3.88 | 0.42 | 14.9 | 97 |
| 4 | 3.10 | 65.4 | -3.54 | 0.70 | 16.9 | 88 |
| 5 | 2.39 | 67.3 | -0.45 | -0.68 | 12.8 | 99 |
| 6 | 4.50 | 65.7 | 2.92 | 1.59 | 12.1 | 100 |
| 7 | 1.72 | 66.5 | -3.02 | 0.21 | 15.1 | 92 |
| 8 | 2.31 | 67.2 | 0.47 | -0.45 | 17.8 | 86 |
| 9 | 4.94 | 66.0 | -0.06 | -1.91 | 14.5 | 85 |
| 10 | 3.16 | 66.2 | 1.07 | 1.02 | 9.5 | 83 |
| 11 | 4.14 | 66.9 | 0.80 | -1.33 | 11.5 | 88 |
| 12 | 5.32 | 65.9 | -0.38 | -2.71 | 17.3 | 87 |
| 13 | 3.08 | 64.2 | 2.56 | -1.04 | 16.6 | 81 |
| 14 | 4.86 | 66.1 | 0.31 | 2.69 | 24.2 | 84 |
| 15 | 2.61 | 66.6 | 3.65 | -1.76 | 10.2 | 78 |
| 16 | 3.28 | 66.2 | 5.80 | -0.36 | 11.7 | 80 |
| 17 | 7.19 | 65.3 | 0.84 | -4.51 | 13.4 | 82 |
| 18 | 5.28 | 66.0 | 0.76 | -2.52 | 15.6 | 80 |
| 19 | 3.85 | 65.7 | 2.33 | -0.64 | 12.4 | 68 |
| 20 | 3.93 | 66.9 | 1.38 | -2.21 | 16.6 | 73 |

The worst residual is 7.19 mV (sample 17) against the specification's 10 mV, and the smallest trim range over the samples is 64.2 mV (sample 13) against 40 mV. Every sample finished calibration in 152 cycles with no slicer flagged. The logic's codes matched a noise-free search on the same models in 148 of the 160 slicers and differed by one code in the other 12. No decision was left unresolved, and 18 of about 800 switching points came from the nearer decision's own input.

The same run made the nominal typical point without mismatch, and the other corners were run once each with `--samples 0` on the same copy (schematic, no mismatch).

| Corner | `trim_range_mv` | `residual_mv` | CPU-s |
|---|---|---|---|
| typical | 66.4 | 0.51 | 66 |
| slow | 56.3 | 0.58 | 76 |
| slow_cold | 41.3 | 0.34 | 75 |
| fast | 80.3 | 0.41 | 76 |

Without mismatch the logic kept code 0 on every slicer. The residuals then come from the kicks of the neighbouring slicers, which differ from phase to phase. At slow_cold the smallest trim shift is 41.3 mV (u0 and l0 downwards), 1.3 mV above the specification's 40 mV, and the shifts of all eight slicers lie between 41.3 and 47.9 mV. Before the CTLE gained its output pole, the same corner gave 41.6 mV on these ramps and 41.3 to 43.2 mV for the data slicers on 8 mV/ns ramps. That is below the ±47.2 mV that the slicer bench gives for a lone slicer at a 1.23 V common mode, most likely because here eight slicers load and kick the shared eye nodes. With mismatch at slow_cold the smallest of 16 shifts would fall further, and this was not run.

## Signal pair and calibration error

Calibration through the dummy pair cancels each slicer together with the dummy pair, and not the signal pair. The residual therefore holds a part common to all eight slicers, the signal-mode differential less the dummy-mode one (fifth column), plus each slicer's own calibration error. Since the tail devices carry `mult`, the calibration-mode differential spreads by 2.7 mV rms over the 20 samples, where the first round saw 20 mV with one shared draw for all 128 tail units, and the common part spreads by 1.7 mV rms (-4.5 to +2.7 mV).

The search keeps the last code that still reads on the slicer's own side, so the calibration error lies between zero and one trim step on that side, and the noise adds to it. In sample 17 the slicer u0 read +0.2 mV at code -6 and, by the model, -2.1 mV at code -5, and the logic kept code -5. With the common part of -4.5 mV on top, u0 ended at -7.2 mV. Both parts have the same sign there. A search that ends on the nearer of its last two codes would have left u0 at about -4.3 mV. The next largest residual in sample 17 is l180's -5.9 mV, mostly the common part. The architecture budgets 5 mV for the residual, and samples 12, 17 and 18 exceed it. An earlier run of all 20 samples on commit 5a4929f, before the CTLE gained its output pole, drew other mismatch and gave a worst residual of 7.76 mV in the same way (e90, one step of 3.1 mV kept on its own side, common part -4.3 mV).

## Cost

A sample took 68 to 100 CPU-seconds (86 on average, 28.5 CPU-minutes for the 20 samples) on a machine running 8 to 10 simulations on 8 cores. The first round took 191 to 338 CPU-seconds a sample. The architecture budgets 20 CPU-seconds a sample, which is not met.

| Part of a sample | First round | Now |
|---|---|---|
| reading the netlist, CPU-s | 11 to 25 | 15 to 20 |
| operating points | about 15, 1 to 3 CPU-s each | 4, about 0.5 CPU-s each |
| transient, ns | 53 to 99 | 29 to 34 |
| transient, CPU-s a nanosecond | 2 to 3 | about 2 |

Reading the netlist costs time that grows with about the square of the number of kit devices, because every MOSFET instance carries its own binned model cards. On the seed 1 deck, measured alone, the full DAC made it 22 CPU-seconds, cutting the DAC to its conducting path brought it to 14, and the window comparator adds 1. A 5 ns transient took 13.3 CPU-seconds with the full DAC and 7.5 with no DAC devices at all. The remaining netlist time belongs mostly to the eight slicers (552 of the 667 MOSFETs), which the bench must hold. The transient time comes from five sweeps of about 5 to 8 ns each. A sweep needs decisions no more than 16 mV apart (see Steps) across the whole spread of the eight switching points, plus the settling and the half periods at either end.

The trim range row is judged at the corners without mismatch, so the two full-scale sweeps in a mismatch sample only give the calibration model its outer points. Taking those from a stated trim step instead would save about 11 ns, or some 20 CPU-seconds, a sample. We have not done this, because it would leave the trim range under mismatch unmeasured.

## Not run

The typical corner was run with 20 mismatch samples, and typical, slow, slow_cold and fast once each without mismatch. Mismatch at the other corners, noise inside ngspice, and the lane with the trained trims were not run. The switching points were compared with a 4 mV/ns run of the same netlist on one sample only (seed 1, outside `signoff`).
