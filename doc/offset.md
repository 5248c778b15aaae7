# Offset bench

Bench `offset` checks that the logic's calibration leaves every slicer within the specification's residual offset when the slicers and both CTLE pairs carry mismatch. One program, `offsetbench` (`tools/offsetbench.cpp`), builds the front end and the eight slicers on transistors, measures each slicer's offset as the calibration sees it and its trim steps, runs the calibration of the real logic (`rtl/rx_logic.sv`, Verilated) on those measurements, and then applies the logic's trims on transistors and measures what is left in normal operation. Under `signoff` it runs once per corner and once per mismatch sample, and takes the models, seed and leaf cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside it, `build/bin/offsetbench --seed N` builds the same header from `benches/corners/typical.spice` with `MC_MM_SWITCH=1` and `.option seed=N`, which is what the kit's `tt_mm` section does.

## Circuit

The deck is `offset/bench.sp`. It holds the `afe` cell (termination, vcm, bias and the CTLE with its signal and dummy pairs), the ESD cells, the DAC at code 0 and the eight slicers wired to the eye nodes and thresholds exactly as in `rx_top`, with the same wire estimates (40 fF on each eye node, 50 fF on each clock). The common-mode window comparator that `rx_top` now hangs on the eye nodes is not in the deck. It senses them through 200 kΩ a side, which loads the differential by 0.2% and carries no DC current of its own. The pads see a bench transmitter at 0 V differential through 50 Ω and the 100 nF coupling capacitors. The four clock phases come from 50 Ω sources with 50 ps edges at 0, 250, 500 and 750 ps, and each slicer output drives a demultiplexer input stand-in and 10 fF. `cal_en` is driven through 50 Ω.

The only addition is the eye probe. A bench source drives each eye node through 20 kΩ, which is 2% of the load seen by the 400 Ω CTLE loads. Both sides are first centred on the eye nodes' own operating-point levels, so at the centre the probe carries no current and the eye nodes keep the offset that the CTLE gives them. The probe then ramps the eye-node differential. Every figure is referred to the differential that the transient shows, averaged over the clock period centred 25 ps after each decision's clock edge. The average leaves out the kicks of the slicers, which move the eye nodes by a few millivolts during each evaluation, and keeps the static level that the CTLE and the probe set.

The whole sample runs in one ngspice session (`libngspice`, opened at run time), so the mismatch is drawn once per sample. The netlist expands to about 195,000 lines and takes 11 to 25 CPU-seconds to read, so a second session per sample would cost as much as several ramps.

## Switching points

A ramp holds the probe at its start value for 1 ns and then sweeps the eye-node differential linearly while every slicer decides once a nanosecond on its own phase, as it does in the lane. The decisions made from the operating point, and those whose averaging period reaches past either end of the ramp, are dropped. For each slicer we find the two consecutive decisions that go from low to high, and read its switching point from their regeneration nodes. While the difference of `regen_n` and `regen_p` is small it is linear in the input, so we take both traces at the first instant where the larger reaches 50 mV with the two of opposite sign, and interpolate the input at which the difference would be zero. A ramp of 16 mV/ns thus gives a point to a few tenths of a millivolt in one cycle per slicer. Where the larger trace saturates before the smaller one changes sign, the smaller one lies within a few tenths of a millivolt of the switching point. On ramps of 4 mV/ns or slower we then take its input, and on faster ramps that slicer gets a ramp of its own across the pair at a quarter of the rate. A slicer that does not cross inside a ramp gets another ramp beyond its end, up to 250 mV from the centre.

We chose ramps over a bisection of the probe because the eight slicers share the eye nodes. A bisection serves one slicer a step, while a ramp serves all eight at once, and the read-out makes a fast ramp as precise as a slow one.

## Steps

1. **Calibration mode, code 0.** `cal_en` high, every trim at 0, a ramp over ±40 mV about the centre. The switching point `x(0)` against the centre `d` (the differential that the dummy pair and the loads leave) gives the offset that the calibration sees, `f(0) = d - x(0)`. A positive `f` reads more than half ones and needs a positive code.
2. **Full scale.** All trims at +31, then at -31. `x(+31) - x(0)` and `x(0) - x(-31)` are the offsets that the trim cancels on each side.
3. **Codes either side of zero.** From a linear model through the three points, each slicer gets the signed code `k` with `f(k) > 0 >= f(k + 1)`, and both are measured on a ramp of 2 mV/ns. A pair that turns out not to straddle zero moves by one code and is measured again.
4. **Logic.** `build/bin/offset_harness` clocks the Verilated `rx_logic` from reset with `cm_ok` high and feeds it the decisions of each slicer at the trims and `cal_en` that the logic drives, three cycles late. A decision is high when `f(k)` (linear between the measured codes) less the threshold at the logic's DAC code (14 mV a code, upper slicers above and lower slicers below) plus Gaussian noise of 1.5 mV rms is positive. The noise is seeded from the sample. The trims are read when `cal_en` falls, with the calibration flags from the status register.
5. **Normal operation.** `cal_en` low, the logic's trims applied, the probe centred again, and a ramp of 3 mV/ns over ±6 mV about the predicted points. The residual of each slicer is the centre differential (the signal pair's offset at zero differential at the pads) less its switching point.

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
| `clock_cycles`, `cpu_s` | nanoseconds simulated and CPU-seconds of the whole sample, the harness included |

## Results

The figures below come from `signoff sim signoff/jaspra.toml offset --corner typical --samples 20 -j 2` on commit ff4b48d (schematic, estimated wire loads, typical with the kit's mismatch). Twelve of the 20 samples had finished when this was written, and the rest were stopped.

| Sample | `residual_mv` | `trim_range_mv` | `dummy_eye_mv` | signal less dummy, mV | largest `cal_offset`, mV | CPU-s |
|---|---|---|---|---|---|---|
| 1 | 2.24 | 66.6 | -6.20 | 1.07 | 21.2 | 269 |
| 2 | 5.83 | 68.5 | 30.15 | -5.49 | 35.4 | 338 |
| 3 | 2.88 | 67.1 | -1.80 | 1.34 | 15.5 | 258 |
| 4 | 4.71 | 66.0 | 2.11 | 2.10 | 9.0 | 229 |
| 5 | 5.72 | 65.1 | -6.83 | 2.42 | 21.4 | 311 |
| 6 | 0.85 | 66.4 | -17.24 | 0.19 | 31.2 | 206 |
| 7 | 4.17 | 67.6 | -10.36 | -0.72 | 18.9 | 222 |
| 8 | 4.03 | 65.9 | 11.60 | -2.93 | 22.4 | 276 |
| 9 | 7.46 | 64.7 | -30.85 | 7.05 | 53.9 | 196 |
| 10 | 7.60 | 70.3 | 38.33 | -5.84 | 49.2 | 192 |
| 11 | 3.98 | 67.8 | 28.28 | -3.64 | 45.0 | 233 |
| 12 | 3.17 | 66.0 | -0.99 | 1.43 | 14.5 | 191 |

Every sample finished calibration in 152 cycles with no slicer flagged. The logic's codes matched a noise-free search on the same models in 88 of the 96 slicers and differed by one code in the other 8. The worst residual so far is 7.60 mV against the specification's 10 mV, and the smallest trim range 64.7 mV against 40 mV.

## Signal pair and tails

Calibration through the dummy pair cancels each slicer together with the dummy pair, and not the signal pair. The residual therefore holds a part common to all eight slicers, the signal-mode differential less the dummy-mode one (fifth column), plus each slicer's own calibration error. The calibration error lies between zero and one trim step (2.35 mV at typical), on the side of the slicer's sign, because the search keeps the last code that still reads on that side, and the noise adds to it.

The common part has two sources. The first is the difference in ΔVgs between the signal and the dummy pair (80/0.15 µm each). The second is the imbalance of the two split tails. In calibration the dummy pair passes all of it to the loads, but the signal pair is degenerated by RS and passes gm·RS/2 / (1 + gm·RS/2), about 6/7 of it, so about 1/7 stays in the residual. Sample 2 fits this with 30.2 mV at the eye nodes in calibration and 24.7 mV in operation, while in sample 6 the two differ by only 0.2 mV, so there the pairs' own mismatch makes up the rest.

The tails are written as one 4/1 µm device with `m=128`. The kit draws a device's mismatch from sqrt(w·l·mult), and `mult` stays 1, so the sample gives all 128 units one shared draw, about 11 times the spread of 128 independent units. Over the twelve samples the calibration-mode differential spreads by 20 mV rms, far more than two 80/0.15 µm pairs can give, which fits the shared draw. The tail share in these figures is therefore pessimistic until the CTLE instances carry `mult` beside `m`.

The edge slicers show a larger residual than the data slicers in some samples (3.7 and 4.7 mV against 0.3 mV or less in sample 4). Each fires alone between two groups of three, so the kicks of the group before it have not died away at its edge, and they decay differently in the two modes. We have not looked into this further.

## Cost

A sample took 191 to 338 CPU-seconds on a machine running 8 to 10 simulations on 8 cores, against 20 CPU-seconds in the architecture's budget. Reading the netlist costs 11 to 25 CPU-seconds, because every MOSFET instance expands its own copy of the kit's binned models (about 195,000 lines). Every ramp starts with an operating point that needs gmin stepping (1 to 3 CPU-seconds), and the transient costs 2 to 3 CPU-seconds a nanosecond. A sample simulates 53 to 99 ns in about a dozen ramps, and some of the ramps are extensions where the first window missed.

## Not run

Only the typical corner with mismatch was run, and only the samples in the table. The corners that the row `trim_range` adds run without mismatch and were not run. The read-out was compared with pairs of other widths on one sample of an earlier version, where the estimates agreed within 0.2 mV for six slicers and 0.6 mV for two, but not with a bisection of single decisions. Mismatch at other corners, noise inside ngspice, and the lane with the trained trims were not run.
