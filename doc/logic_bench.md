# Logic bench

The logic bench runs the Verilated rx_logic in closed loop around the model lane (`model/analog.hpp`) and checks what the logic does against answers that are known in advance. The lane is not taken from the block benches. It is a stated lane whose outer level, slicer offsets, trim step, DAC step and best sampling phase are all fixed in `logic/harness.hpp`, so every check has an exact expectation and no ngspice run is needed. Because nothing in it depends on a process corner, the bench runs once and its rows are judged at typical. After the closed-loop cases it compiles `rtl/` with `tests/rtl/reset_test.sv` in Icarus and reports that test's count of unknown outputs as its own figure.

`build/bin/logicbench` is built by `logic/logic.mk` and runs from the project root. Sign-off runs it as bench `logic`. By hand, `make logic-bench` writes to `build/logicbench/run/`, and a case name (for example `logicbench threshold`) runs that case alone without the reset test.

## The stated lane

The victim pulse is flat at the outer level L for a quarter UI either side of its centre, one UI after launch, and falls linearly to zero at three quarters of a UI. Two neighbouring ramps add to a flat line, so the data samples inside the flat top carry no ISI from the main pulse and a symmetric transition crosses zero half way between two symbols. The best sampling phase is therefore the centre of the flat top. On top of that we add a small triangular post-cursor bump centred 1.5 UI after the flat top. It gives h1 = h2 = 2.7% of L at the data samples and spreads the symmetric crossings by about ±2 interpolator steps, as a real channel does. Without it the phase detector is a hard step, which is described below under Limitations.

| Parameter | Value |
|---|---|
| outer level L (cases 1 to 6 and 8) | 300 mV |
| post-cursor bump at 1.5 UI | 8% of L (24 mV) |
| DAC step, threshold gain | 14 mV a code, 1 |
| trim step, both signs | 2.35 mV |
| raw slicer offsets u0 m0 l0 u180 m180 l180 e90 e270 | +9.4, -13.1, +4.2, -47.6, +16.8, -2.5, +61.3, -19.2 mV |
| noise at the eye nodes, slicer noise | 1.0 mV rms each (1.41 mV together) |
| sampling jitter | 2 ps rms |
| interpolator | 200 ps + code × 15.625 ps, ck0 first edge at 125 ps |
| victim pattern | Gray PAM4 of PRBS7, aggressors off |

With these numbers the best ck0 code is 11.2, and 2L/3 is 14.29 codes, so the trained DAC code must be 14. Every case starts from power-on with a fixed seed. The common mode (cm_ok) returns 25 cycles (100 ns) after pd is released unless a case says otherwise. While pd is asserted clk250 is stopped, and the lane's time runs on.

## Cases

| Case | What is run | What is checked |
|---|---|---|
| 1 `wake_up` | power-on to lock, then 8,192 cycles of data | status 0x00 to 0x07 in order, lock only in the locked state, cal_en never with a nonzero DAC code, no calibration flag, every trim within 1.5 steps of its slicer's offset, DAC code within ±0.5 LSB of 2L/3, no symbol error against the sent PRBS7, the logic's PRBS7 checker in sync with no error, no bubble, lock held, sampling phase within 1.5 steps of the best on average and 4 steps at worst |
| 2 `ppm` | +300 and -300 ppm, at least 1,000,000 symbols after lock | lock held, no symbol error, PRBS7 checker clean, the code travels with the drift (sign and size within 5%), phase within 4 steps of the best |
| 3 `calibration_fails` | m180 at +95 mV, then e90 at -90 mV, beyond the 72.9 mV trim range | failed state with status 0xC2, the sequence never passes calibration, only that slicer flagged, lock never asserted, cal_en low, still failed 2,000 cycles later |
| 4 `common_mode` | cm_ok at 1.5 ms, cm_ok never, and cm_ok that drops for 3 cycles inside its 64 | late: calibration starts 64 to 68 cycles after cm_ok, then lock with every status in order. Never: status 0x81 between 500,000 and 500,004 cycles (2 ms), no lock. Drop: the count of 64 starts again |
| 5 `power_down` | pd asserted in states 1 to 7 and 15, each reached in turn | state, status and lock cleared without a clock edge, still cleared when pd is released with the clock stopped, integral 0 and the register block kept once the clock runs, then the whole sequence again from the common-mode wait to lock |
| 6 `reset` | rst_n asserted in states 1 to 7 and 15 | every output at its reset value without a clock and with the clock running, pi_sel 0xB4 and pi_wt 0xFFFF0000FFFF0000 (slices at codes 0, 16, 32 and 48), registers back at their defaults, then the sequence again to lock |
| 7 `threshold` | L = 298.2, 336.0 and 254.8 mV (21.3, 24.0 and 18.2 codes) | DAC code within ±0.5 LSB of 2L/3, crossing code k just above L (either neighbour when L sits on a code), and the two counts on either side of N/8 |
| 8 `noise_only` | no data, residuals of both signs, from wake-up and after training | lock never asserted from wake-up, and not asserted from two lock windows after the data stops |

The failed state for cases 5 and 6 is reached with POWER_UP_TIMEOUT set to 1,000 cycles and no common mode.

The levels of case 7 are chosen so that rounding matters. For L = 21.3 codes, 2L/3 = 14.2 and the code must be 14. Taking the first code below 1/8 and rounding two thirds of it, as in finding R4, would give 15, and so would an interpolation that is one code off. L = 18.2 codes works the same way (12 against 13), and L = 24 codes puts the crossing on a code.

In case 8 from wake-up, the residual is a CTLE offset of ±2 mV at the eye nodes, which calibration never sees. After training, the lane under the running logic is replaced by a quiet one whose slicers carry residuals of one sign on top of what the trims cancel (1.6 mV on the data slicers and 2.5 mV on the edge slicers). This is the line of finding S3: early and late votes balance and pooled edge agreement passes, so only the split by polarity keeps lock low. A copy of the logic that pools the two polarities was locked by this case with positive residuals.

## Results

`signoff sim signoff/jaspra.toml logic --corner typical`, RTL on the model lane described above (no ngspice, no corner):

| Case | Checks | Failed | CPU-s |
|---|---|---|---|
| 1 wake_up | 24 | 0 | 0.2 |
| 2 ppm | 22 | 0 | 3.1 |
| 3 calibration_fails | 14 | 0 | 0.1 |
| 4 common_mode | 7 | 0 | 10.0 |
| 5 power_down | 72 | 0 | 0.4 |
| 6 reset | 104 | 0 | 0.4 |
| 7 threshold | 12 | 0 | 0.1 |
| 8 noise_only | 8 | 0 | 0.4 |

The bench prints `failures = 0`, `checks = 263`, `reset_checks = 128` and `reset_unknown_outputs = 0`, and takes about 15 CPU-seconds in all. Lock came 14.3 µs after the release of pd, the dwell code was 11 and the trained DAC code 14. The mean phase was 0.04 steps from the best, and the peak 0.8 steps. From wake-up on noise, the sequence ended in 0xC3 (positive residual) and 0x86 (negative residual). Six further seeds (`--seed`) gave no failure.

The bench exits non-zero only when it cannot run: an exception in the model, a missing `rtl/` or reset test, Icarus failing, or a reset log without exactly one `reset_checks` and one `reset_unknown_outputs` line holding a whole number. It then prints no reset figure, so the row fails.

## Planted fault

`tests/faults/logic_search_bracket.patch` makes the threshold search multiply the count difference by the crossing code k instead of k - 1. The interpolated level then comes out one code high and the trained code two thirds of a code high, while lock and data are still clean. The bench gives `failures = 4` (case 1 at 300 mV, and all three levels of case 7).

## Limitations

- The lock detector now balances the loop's up and down decisions rather than its votes (`doc/failures/logic-lock-balance-decisions.md`). Without the bump, the flat-top lane then locked at the first window at every tenth of a step with 2 and 4 ps of jitter, with votes up to 0.20 of S apart. These were runs of the harness with the ck0 edge shifted, one seed and 16 windows each, and are not part of the bench.
- The lane is not the one of the block benches, so the bench says nothing about the corners, the real pulse or the aggressors. Those belong to benches `model` and `lane`.
- Verilator has two states, so case 6 checks values. The unknown outputs are left to the Icarus test.
- The tracking gains and the jitter transfer are not checked here.
