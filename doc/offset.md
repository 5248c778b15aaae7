# Offset bench

Bench `offset` checks that the logic's calibration leaves every slicer within the specification's residual offset when the slicers and both CTLE pairs carry mismatch. One program, `offsetbench` (`tools/offsetbench.cpp`), builds the front end and the eight slicers on transistors, measures each slicer's offset as the calibration sees it and its trim steps, runs the calibration of the real logic (`rtl/rx_logic.sv`, Verilated) on those measurements, and then applies the logic's trims on transistors and measures what is left in normal operation. Under `signoff` it runs once per corner and once per mismatch sample, and takes the models, seed and leaf cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside it, `build/bin/offsetbench --seed N` builds the same header from `benches/corners/typical.spice` with `MC_MM_SWITCH=1` and `.option seed=N`, which is what the kit's `tt_mm` section does. In both cases the program runs ngspice in its HSPICE-compatible mode without model checks, as the sign-off's decks do.

## Circuit

The deck is `offset/bench.sp`. It holds the `afe` cell (termination, vcm, bias and the CTLE with its signal and dummy pairs), the ESD cells, the sense resistors of the common-mode window comparator, the DAC at code 0 and the eight slicers, wired to the eye nodes and thresholds as in `rx_top` with the same wire estimates (40 fF on each eye node, 50 fF on each clock). The pads see a bench transmitter at 0 V differential through 50 Ω and the 100 nF coupling capacitors. The four clock phases come from 50 Ω sources with 50 ps edges at 0, 250, 500 and 750 ps, and each slicer output drives a demultiplexer input stand-in and 10 fF. `cal_en` is driven through 50 Ω.

The DAC is cut down to what the threshold inputs see at code 0: cmref through the five selects of each tree (the project's own `dac_select` cells), the always-on mid gate, the three 0.8 pF decoupling capacitors and the wires. At code 0 no select carries current, so the mismatch of the 208 tree devices that are left out cannot move a threshold. The ladder and its two mirrors only add their current difference to cmref, which moves the common mode of all thresholds by about a millivolt. This keeps 42 of the DAC's 266 MOSFETs, and the reason is cost (see below).

The window comparator draws no DC current from the eye nodes and sees them only through its two 200 kΩ sense resistors, so no offset depends on its 25 MOSFETs. The deck keeps the two resistors (the same kit devices as in `cm_window`) and puts 30 fF on their common node for the comparator's two input gates. The eye nodes therefore carry the same load as in `rx_top`. Without mismatch at typical, the residuals moved by 0.05 mV at most against the deck with the whole comparator, and the transient took 5% less CPU time.

The only addition is the eye probe. A bench source drives each eye node through 20 kΩ, which is 2% of the load seen by the 400 Ω CTLE loads. Before the transient, an operating point in each mode with the probe resistors at 1 TΩ gives the eye nodes' own levels, and the probe sources are centred on them, so at the centre the probe carries no current and the eye nodes keep the offset that the CTLE gives them. A third operating point gives the probe's gain.

The deck selects KLU as the linear solver. On seed 1 the transient took a fifth less CPU time than with the default solver, and every figure came out the same to the last printed digit.

## Switching points

A whole sample runs as one transient in one ngspice session (`libngspice`, opened at run time), so the mismatch is drawn once and the transient's operating point is found once. The transient is made of five sweeps, one for each set of trims. In a sweep the probe ramps the eye-node differential linearly while every slicer decides once a nanosecond on its own phase, as it does in the lane. The run halts whenever every slicer that has no switching point yet has made one more decision, and the sweep ends at the halt where the last of them has read low and then high. The program then alters the trims, `cal_en` and the probe waveform ahead of the halt, and resumes. ngspice reports the first halt as "Too many iterations without convergence" and the later ones as a pause, and the run goes on unharmed from each, so the program judges a halt by the time vector.

The input of a decision is the eye-node differential averaged over the clock period centred 25 ps after its clock edge. The average leaves out the kicks of the slicers, which move the eye nodes by a few millivolts during each evaluation, and keeps the static level that the CTLE and the probe set. A decision counts only when that period starts after the eye nodes have settled.

Each sweep after the first starts with a jump of the probe in 0.1 ns. The eye nodes follow the probe through the CTLE's output pole. With the clocks stopped, a 137 mV jump on the seed 1 deck at typical left 12.9, 4.6, 1.6 and 0.57 mV at 0.4, 0.6, 0.8 and 1.0 ns after its end, which is a single pole of 0.19 ns. We take 0.2 ns and wait until the tail of the jump and the lag of the new ramp have fallen under 1 mV, which is what the earlier fixed wait of a nanosecond left after a 140 mV jump. A 185 mV jump on a 16 mV/ns ramp then waits 1.0 ns and a 20 mV jump 0.59 ns. The wait is at least 0.4 ns after the trims change, so that the decision a slicer is making while its trim lines switch does not count, and at least 1 ns after `cal_en` changes, for the tails in the CTLE. The first sweep starts from the operating point at its own first level, and periods that start before 0.6 ns do not count. That drops the first decision of every slicer, which has no residue of an earlier one.

The program places the jump from the clock edges, so that the first counted decision of every slicer lies a stated window under its predicted point (see Steps). The phases decide a quarter period apart, so on a 16 mV/ns ramp the slicers on the earlier phases start up to 12 mV lower. A slicer that reads high from the start gets a new ramp that starts a period under its lowest decision.

For each slicer we find the two consecutive decisions that go from low to high and read its switching point from their regeneration nodes. While the difference of `regen_n` and `regen_p` is small it is linear in the input, so we take both traces at the first instant where the larger reaches 50 mV with the two of opposite sign, and interpolate the input at which the difference would be zero. Where the larger trace saturates before the smaller one changes sign, the smaller one lies close to the switching point and its own input is taken (`nearer_reads`). A decision is read 450 ps after its edge, just before the clock falls, and counts from a 0.15 V split of the regeneration nodes. One that has not split that far lies within microvolts of its switching point, so its input is taken as the point (`metastable_reads`).

We chose ramps over a bisection of the probe because the eight slicers share the eye nodes. A bisection serves one slicer a step, while a ramp serves all eight at once.

## Steps

1. **Calibration mode, code 0.** `cal_en` high, every trim at 0, a 16 mV/ns ramp from 28 mV under the centre `d` (the differential that the dummy pair and the loads leave), where the slicers' own offsets lie. The switching point `x(0)` against `d` gives the offset that the calibration sees, `f(0) = d - x(0)`. A positive `f` reads more than half ones and needs a positive code.
2. **Full scale.** All trims at +31, then at -31, each on a 16 mV/ns ramp from 4 mV under the predicted points. `x(+31)` is predicted from `x(0)` and a stated trim step, and `x(-31)` as the mirror image of `x(+31)`. `x(+31) - x(0)` and `x(0) - x(-31)` are the offsets that the trim cancels on each side.
3. **Code near zero.** From a linear model through the three points, each slicer gets the code next to its zero that is not measured yet, and all eight are measured on one 8 mV/ns ramp from 3 mV under the model's points.
4. **Logic.** `build/bin/offset_harness` clocks the Verilated `rx_logic` from reset with `cm_ok` high and feeds it the decisions of each slicer at the trims and `cal_en` that the logic drives, three cycles late. A decision is high when `f(k)` (linear between the measured codes) less the threshold at the logic's DAC code (14 mV a code, upper slicers above and lower slicers below) plus Gaussian noise of 1.5 mV rms is positive. The noise is seeded from the sample. The trims are read when `cal_en` falls, with the calibration flags from the status register.
5. **Normal operation.** `cal_en` low, the logic's trims applied, and a 4 mV/ns ramp from 3 mV under the points that the models predict. The residual of each slicer is the centre differential of this mode (the signal pair's offset at zero differential at the pads) less its switching point.

The windows only place the start of a ramp. In the 20 samples of Results the points of step 5 landed within 2.1 mV of their predictions and those of step 3 within 2.2 mV, and the largest `f(0)` was 26 mV, so a new ramp from below is rare.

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
| `clock_cycles`, `segments`, `halts` | nanoseconds simulated, probe segments run and halts of the transient |
| `nearer_reads`, `metastable_reads` | switching points taken from a single decision's input, as described above |
| `netlist_cpu_s`, `operating_point_cpu_s`, `transient_cpu_s` | CPU-seconds of reading the netlist, of the three operating points that centre the probe, and of the transient with its own operating point |
| `measure_cpu_s`, `cpu_s` | CPU-seconds of the sample until the calibration-mode points are measured, and in all, the harness included |

## Results

The figures below come from `build/bin/offsetbench --seed N` at typical for N from 1 to 20, run outside `signoff` on commit b718588 with the cells of commit 19da234 (schematic, estimated wire loads, typical with the kit's mismatch). The CTLE's tails changed after that (commit d8c59eb), and the 20 samples were not repeated on the new CTLE. Since the bench runs in the HSPICE-compatible mode, a seed draws other mismatch than it did in earlier versions of this note (see "Offset bench: ngspice in its default mode"), so these are new samples.

| Sample | `residual_mv` | `trim_range_mv` | `dummy_eye_mv` | signal less dummy, mV | largest `cal_offset`, mV | ns | CPU-s |
|---|---|---|---|---|---|---|---|
| 1 | 2.57 | 64.5 | -0.23 | 1.45 | 16.6 | 26 | 56 |
| 2 | 3.14 | 65.5 | 1.22 | 2.61 | 10.4 | 25 | 51 |
| 3 | 3.99 | 64.5 | 2.62 | -1.33 | 14.3 | 27 | 56 |
| 4 | 3.68 | 65.4 | 0.67 | -0.89 | 22.0 | 28 | 59 |
| 5 | 2.71 | 64.7 | -1.30 | -0.83 | 17.2 | 27 | 52 |
| 6 | 3.51 | 65.1 | -1.17 | -2.25 | 11.6 | 25 | 42 |
| 7 | 3.90 | 66.1 | -0.84 | -2.67 | 16.5 | 26 | 40 |
| 8 | 3.17 | 65.7 | -2.53 | -0.73 | 11.6 | 25 | 43 |
| 9 | 3.99 | 64.8 | -1.63 | 2.27 | 14.2 | 26 | 46 |
| 10 | 2.46 | 64.0 | 3.29 | 0.07 | 13.8 | 27 | 45 |
| 11 | 3.64 | 64.3 | 3.53 | 1.20 | 20.0 | 27 | 46 |
| 12 | 2.27 | 66.8 | -2.44 | -1.27 | 16.2 | 26 | 43 |
| 13 | 2.51 | 66.9 | -2.06 | 0.57 | 14.8 | 26 | 47 |
| 14 | 3.26 | 65.7 | -0.72 | -0.90 | 13.5 | 25 | 47 |
| 15 | 3.67 | 66.1 | 4.73 | 1.10 | 26.0 | 29 | 54 |
| 16 | 2.38 | 63.9 | -2.16 | -0.26 | 18.3 | 27 | 56 |
| 17 | 2.83 | 67.5 | 1.84 | -0.45 | 23.2 | 29 | 62 |
| 18 | 4.19 | 64.9 | 1.48 | 1.38 | 13.1 | 26 | 52 |
| 19 | 3.65 | 67.0 | 2.54 | -0.97 | 16.6 | 27 | 56 |
| 20 | 4.38 | 64.4 | -0.94 | -1.35 | 8.7 | 24 | 46 |

The worst residual is 4.38 mV (sample 20) against the specification's 10 mV, and the smallest trim range over the samples is 63.9 mV (sample 16) against 40 mV. Every sample finished calibration in 152 cycles with no slicer flagged. The logic's codes matched a noise-free search on the same models in 151 of the 160 slicers and differed by one code in the other 9. No decision was left unresolved, no sweep needed a second ramp from below, and 24 of the 800 switching points came from the nearer decision's own input. The largest `f(0)` was +26.0 mV, 2 mV inside the first sweep's window, and the offsets spread by 9.1 mV rms over the 160 slicers.

The other corners were run once each with `--corner NAME --seed 0` on the same commit and cells (schematic, no mismatch).

| Corner | `trim_range_mv` | `residual_mv` | ns | CPU-s |
|---|---|---|---|---|
| typical | 65.6 | 0.44 | 23 | 43 |
| slow | 55.1 | 0.69 | 23 | 42 |
| slow_cold | 42.2 | 0.38 | 23 | 50 |
| fast | 76.5 | 0.55 | 24 | 53 |

Without mismatch the logic kept code 0 on every slicer. The residuals then come from the kicks of the neighbouring slicers, which differ from phase to phase. At slow_cold the smallest trim shift is 42.2 mV (u180 and l180 downwards), 2.2 mV above the specification's 40 mV, and the shifts of all sixteen lie between 42.2 and 47.1 mV. The earlier sweeps gave 41.3 mV on the same cells, with single shifts up to 3.6 mV apart from these, and at fast they gave 80.3 mV against 76.5 mV here, with single shifts up to 6.0 mV apart. With 16 mV between the two decisions of a pair, that is the spread that two placements of the same ramp give on these shared eye nodes. Both are well below the ±47.2 mV that the slicer bench gives for a lone slicer at a 1.23 V common mode at slow_cold, most likely because here eight slicers load and kick the shared eye nodes. With mismatch at slow_cold the smallest of 16 shifts would fall further, and this was not run.

The sign-off ran the bench on this tree, with the CTLE of commit d8c59eb, by `signoff sim signoff/jaspra.toml offset --corner typical --samples 2 -j 2`. It gave 0.59 mV and 65.5 mV at the nominal point, residuals of 3.39 and 3.69 mV and trim ranges of 61.5 and 65.8 mV on its two samples, and took 44, 56 and 52 CPU-seconds.

## Comparison with the earlier sweeps

The earlier bench placed each ramp one clock period under the lowest predicted point, waited a fixed nanosecond after every jump and carried a ramp on a period at a time until every slicer had read high. To compare the sweeps alone, we ran the present sweeps in ngspice's default mode on the deck with the whole comparator for seeds 1 to 5, so that both saw the same netlists and mismatch (cells of commit 19da234, typical).

| Seed | `residual_mv` before | after | `trim_range_mv` before | after | ns before | after |
|---|---|---|---|---|---|---|
| 1 | 3.04 | 2.61 | 64.9 | 64.7 | 34 | 27 |
| 2 | 3.56 | 3.42 | 66.0 | 65.1 | 29 | 25 |
| 3 | 2.40 | 2.33 | 65.9 | 64.9 | 31 | 26 |
| 4 | 3.10 | 3.17 | 65.4 | 65.2 | 31 | 26 |
| 5 | 2.39 | 2.67 | 67.3 | 65.5 | 30 | 27 |

The worst residual of a sample moved by 0.43 mV at most and the trim range by 1.7 mV at most. Over the 40 slicers, `cal_offset` moved by 0.43 mV rms, the residuals by 0.82 mV rms, and the trim shifts by 1.5 mV rms with a mean of -0.7 mV. Five slicers ended one code apart, which moves their residual by about a step. We state these as the tolerance of the change: 0.5 mV on the worst residual and 2 mV on the trim range of a sample, within the 2 mV read-out uncertainty of Steps.

The shifts came out lower on average because the trims keep settling long after a code change. The unselected line of a bit is pulled up only through its nfet, and on u0 at typical `trim_n4` stood at 1.27 V 1 ns after a change to +31, at 1.32 V after 4 ns and at 1.37 V after 19 ns. The present sweeps read the full-scale points up to a nanosecond sooner after the change than the earlier ones did. With the first counted decisions moved 4 ns after every change, the sixteen shifts at typical without mismatch came out 0.5 mV larger on average. The residual of a slicer with a nonzero code is read 1.5 to 5 ns after its trims were applied, while in the lane they stay for microseconds, and the bench does not cover that difference.

## Signal pair and calibration error

Calibration through the dummy pair cancels each slicer together with the dummy pair, and not the signal pair. The residual therefore holds a part common to all eight slicers, the signal-mode differential less the dummy-mode one (fifth column), plus each slicer's own calibration error. Over the 20 samples the calibration-mode differential spreads by 2.2 mV rms and the common part by 1.4 mV rms (-2.7 to +2.6 mV). Since the tail devices carry `mult`, these are a few millivolts, where the first round of this bench saw 20 mV with one shared draw for all 128 tail units.

The search keeps the last code that still reads on the slicer's own side, so the calibration error lies between zero and one trim step on that side, and the noise adds to it. In sample 20 the slicer e90 read +1.1 mV at code -2 and, by the model, -1.1 mV at code -1, and the logic kept code -1. With the common part of -1.3 mV the model predicts a residual of -2.5 mV, and the bench read -4.4 mV on transistors, since code -1 itself was not measured. The architecture budgets 5 mV for the residual, and no sample exceeds it here. The previous run of this note (commit 86f663a, other mismatch draws) had three samples above 5 mV and a worst residual of 7.19 mV, where a calibration error of nearly one step and a common part of -4.5 mV had the same sign.

## Cost

The architecture budgets 20 CPU-seconds a sample, and this is still not met. Seeds 1 to 5 were run with the earlier bench (commit 19da234) and the present one side by side on the same cells, on a machine running 7 to 12 simulations on 8 cores, so that both saw the same load. All figures of this section come from that machine.

| Part of a sample | Earlier bench | Now |
|---|---|---|
| reading the netlist, CPU-s | 16 to 18.5 | 1.6 to 2.4 |
| operating points | four | four, the three that centre the probe in 1.0 to 2.6 CPU-s |
| transient, ns | 29 to 34 | 24 to 29 |
| halts of the transient | 8 to 10 | 16 to 22 |
| CPU-s a sample, seeds 1 to 5 side by side | 71 to 82 | 51 to 59 |

The 20 samples of Results took 40 to 62 CPU-seconds (50 on average, 16.6 CPU-minutes in all), against 68 to 100 (28.5 CPU-minutes) in the previous run of this note under a similar load. The transient is now 90% of a sample.

The netlist became cheap with the HSPICE-compatible mode. A time point costs about 27% less with KLU and without the comparator's transistors (seed 1, the same bench on both decks side by side, 51 against 70 CPU-seconds of transient). The compatible mode takes most of that back, because it costs 20 to 30% more CPU time a time point than the default mode. Without mismatch at typical, where both modes solve the same circuit to the same 2026 time points, the transient took 41 and 42 CPU-seconds in the compatible mode against 35 and 32 in the default one, while the netlist took 2 against 13 and 15. We did not find out why.

The five sweeps need 24 to 29 ns. Each of them pays for its jump and settling, for the phases (a slicer on a late phase decides up to 0.75 ns after one on an early phase), and for the last averaging period, about 1.5 to 2.5 ns a sweep. The ramps themselves cover the spread of the switching points at 16, 8 or 4 mV/ns. The first sweep searches from 28 mV under the centre, and the two full-scale sweeps span the spread of the offsets, up to 47 mV in these samples, plus a pair of decisions 16 mV apart. A sample now runs about 2,000 to 2,600 time points at about 20 ms each on this machine. Reaching 20 CPU-seconds would need time points at half that cost, or fewer of them. Faster ramps for the full-scale points would do it, but the read-out error on the shared eye nodes argues against them (see Steps and "Offset bench: read-out error on fast ramps"). The trim range row is judged at the corners without mismatch, so the full-scale points of a mismatch sample could also come from a stated trim step, which would save two sweeps. We have not done this, because it would leave the trim range under mismatch unmeasured.

## Not run

The typical corner was run with 20 mismatch samples, and typical, slow, slow_cold and fast once each without mismatch, all on the cells of commit 19da234. On the present tree only the sign-off's nominal point and two samples at typical were run. Mismatch at the other corners, noise inside ngspice, and the lane with the trained trims were not run. The switching points were compared with a 4 mV/ns run of the same netlist on one sample only (seed 1, outside `signoff`), before the CTLE gained its output pole, and this was not repeated for the present sweeps. The bench does not wait for the trims to settle fully after a code change (see Comparison with the earlier sweeps).
