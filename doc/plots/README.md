# Plots

Every PNG here is redrawn by the script beside it, which names in its first lines what it reads. The shell scripts need gnuplot (Debian's `gnuplot-nox`), `afe_layout.py` needs KLayout's Python module, and CI does not draw them.

| Plot | Script | Made from |
|---|---|---|
| `channel_loss.png` | `channel_loss.sh` | `benches/channel_ac.sp` at typical |
| `lane_eye_typical.png`, `lane_eye_slow.png` | `lane_eye.sh` | bench `lane` of the clean-clone sign-off run of commit c8610fa at typical and slow (extracted afe) |
| `lane_margin_scan_slow.png` | `lane_margin_scan.sh` | `lane/phase_scan.txt` of bench `lane` in the same run at slow (extracted afe) |
| `training_trace.png` | `training_trace.sh` | `modelplots` at typical (model) |
| `margin_scan.png` | `margin_scan.sh` | `modelplots` at typical (model) |
| `afe_layout.png` | `afe_layout.py` | `build/layout/afe.gds`, which `make layout` writes from `layout/afe.tcl` (extracted layout view), drawn with KLayout's Python module by `make afe-plot` |

## Lane plots

Both lane scripts take a run folder, the corner, a label that names the run and the front end it had, as in `doc/plots/lane_eye.sh build/signoff/jaspra/spec/lane/typical typical "clean-clone sign-off run of 55d0766" extracted`. The folder is that of `rxbench lane` or of the sign-off's bench `lane`, the front end is `schematic` or `extracted`, and the title carries the corner, the label and the front end. Both take their arguments through `lane_args.sh`, and each stops with a message when an argument, a file or a column is missing.

`lane_eye.sh` draws the eye-node waveform folded on the ck0 sampling edge (`lane/eye_fold.txt`) with the trained thresholds (`threshold_mv` in `rxbench.out` or `command.log`). `lane_margin_scan.sh` draws `lane/phase_scan.txt`, which `write_phase_scan` (`measure/lib/phase_scan.hpp`) writes: the three vertical eyes and the six threshold margins against the offset of every sampling instant from the data slicers' clock edges, in ps. Each margin is the distance from the decision level to the nearest sample of the levels above or below it, so a negative one is a wrong decision.

## Model plots

`modelplots` runs the model as bench `model` does (see "Symbol-by-symbol model") and writes two data files, `training_trace.txt` and `margin_scan.txt`, into its run folder. `make model-plots` does it at typical in `build/plots/typical` and draws both PNGs. The first run measures the block benches, which cost 480 CPU-seconds at typical, and saves the parameters in `parameters.txt` in the run folder with the commit they were measured on. Later runs read that file back (`--parameters FILE`) and take about 25 CPU-seconds. When the tree has moved on, the titles name both commits, and a + after a commit marks uncommitted changes to the circuit, benches, model or logic. We delete the file after a circuit change. `make plots-check` runs the program's known-answer checks on the parameters file and the scan.

The noise and jitter are the model's stated ones: 0.443 mV rms of CTLE output noise from `.noise` at typical, 1.0 mV rms of slicer noise (1.094 mV rms together) and 2 ps rms of random jitter. The slicers carry the stated offset draw and the CTLE pair carries its 2 mV offset.

### Training trace

The trace runs the model bench's own training run: wake-up with the aggressors at zero delay, lock, then the 8,192 cycles over which the bench takes the code at which the loop dwells most. We check that the trace ends at the codes that `train` returns. The interpolator code is slice 0's, decoded from `pi_sel` and `pi_wt` as the model decodes it. On commit 7eaee41 the steps start at these times after pd is released.

| State | Starts at (µs) |
|---|---|
| power-up | 0.01 |
| offset calibration (cal_en high) | 0.37 |
| acquisition | 0.98 |
| threshold search | 3.03 |
| tracking | 8.10 |
| lock window | 9.13 |
| locked | 13.24 |

The trained codes are interpolator code 11, DAC code 12 and trims -4, +5, -1, +2, -7, +1, -4, +8 (u0 m0 l0 u180 m180 l180 e90 e270). Lock did not fall during the tracking run, and the code stayed within 10 to 12 (11 for 83% of the cycles).

### Phase-margin scan

At each code from 24 steps before to 24 steps after the trained one, the ck0 and ck180 slices sample 4,094 symbols of the three PRBS lanes, and we take the worst of the three vertical eyes. The aggressors are either quiet or at the delay that leaves the smallest eye at the trained code, searched in steps of 1/64 UI (250 ps at typical). The noisy curve is the eye less 4.9 σ of noise on each side, taken at the worst phase within ±4.9 σ of jitter (±9.8 ps, in five points). The data file also holds the smallest margin of the six data slicers at the trained DAC code and trims, which is what decides a symbol error. Beyond about 15 steps the samples belong to the next symbol, so the curves rise again at the edges of the plot.

| Aggressors | Eye at code 11, noise free | With noise and jitter | Codes with the noisy eye open | Codes with the noisy slicer margin positive |
|---|---|---|---|---|
| quiet | 148.7 mV | 135.5 mV | -9 to +9 (19) | -7 to +8 (16) |
| at 250 ps | 73.5 mV | 62.4 mV | -7 to +8 (16) | -6 to +7 (14) |

The trained code sits within one step of the centre of every open range. These are model figures on the schematic block parameters (estimated wire loads) at typical only.
