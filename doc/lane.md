# Lane bench

Bench `lane` runs the whole receiver on transistors at the codes that the logic finds on the model. One program, `rxbench` (`tools/rxbench.cpp`), does it at one corner. It runs the block benches into the model's parameters, trains the Verilated logic on the model, finds the worst aggressor alignment on the model, and then runs the transistor lane with both aggressors at those codes and that alignment. The symbols that leave the demultiplexer are compared with those that were sent, and the transistor eye with the model's eye on the same symbols. Under `signoff` the program takes the corner's models from `$SIGNOFF_HEADER` and the leaf cells from `$SIGNOFF_NETLIST`, and adds `spice/afe.sp` and `spice/rx_top.sp` from the tree where the netlist does not already define them (a drawn afe arrives in it). A deck that defines a subcircuit twice fails, because ngspice would keep the first definition and only warn. Outside it (`make lane`) it uses `benches/corners/` and every file under `spice/`.

The same program is bench `model` (`rxbench model`), which runs the block benches in its own folder and then the model's own figures, described in the model note. Both benches run the same block decks at one corner, each in its own folder, and neither reads the other's results.

## Steps

1. **Block benches.** The slicer, DAC, interpolator and clock-load benches, two front-end pulse transients, the in-place threshold transient and the `.noise` run give the model's parameters at the corner, exactly as in bench `model`. The first pulse transient holds the slicers in reset and only places the clocks of the second, which clocks them as in the lane, so that the eye nodes carry the load and charge of the evaluating input pairs (`doc/failures/model-clocked-slicer-load.md`). The model's pulses, and with them `pulse_peak_mv`, `pulse_peak_ps` and `sample_phase_error_ps`, come from the second. No block bench runs twice, and the lane takes its pulse peak, DAC volts and phase per code from these runs.
2. **Training.** The Verilated `rx_logic` wakes up on the model with both aggressors running at a delay d. It calibrates, acquires, searches the threshold and tracks for 8,192 cycles after lock. The lane takes the code at which the tracking loop dwells most, the DAC code and the eight trims.
3. **Aggressor alignment.** The victim repeats every 127 symbols, the far-end aggressor every 511 and the near-end aggressor every 2,047. In a link that never stops, each period of the victim therefore meets every pair of aggressor offsets once, 127 × 511 × 2,047 symbols (66 ms) apart, and at any delay between the lanes. At the trained code, `model::search_alignment` works out the model's noise-free eye on the lane's 127 symbols for every delay from 0 to 63/64 UI and every pair of offsets, the symbol of each aggressor's pattern that is sent with the victim's first symbol (design review, findings E3 and E5). Each lane sends its run-in first, exactly as the transistor lane sends it (step 6), so the search sums every symbol that the model's pulses reach back to. The window with the smallest worst eye is the lane's: its delay, `far_offset` and `near_offset`. Each aggressor's crosstalk at every sample is tabulated once a delay for all of its offsets, and a sample whose crosstalk range can never make it the lowest or highest of its level is skipped, so the 67 million windows take about 13 CPU-seconds. Training starts at d = 0 and is repeated at the delay found until the alignment comes back unchanged, at most four rounds, because the code can move with the crosstalk.
4. **Model eyes.** The model's upper, middle and lower eyes, noise free, on the same symbols, run-in, codes and alignment as the transistor lane. The bench fails if the worst of them is not the eye that the search found, or if a pulse of the model outlasts its run-in. The model samples at the ck0 and ck180 crossings that the interpolator bench gives for the code, moved by each buffer's shift under its real load from the clock-load bench.
5. **Calibration check.** The front end runs with `cal_en` asserted while the victim and both aggressors transmit at the lane's alignment, and the peak-to-peak eye-node differential that is left is printed (finding R5).
6. **Lane.** 127 PRBS7 PAM4 symbols after a lead-in, with the PRBS9 far-end and PRBS11 near-end aggressors sent from their chosen offsets and both delayed by the chosen delay, through the coupled channel into `rx_top` with every block on transistors. The supply reaches `rx_top` through the package model (two 1 nH, 0.1 Ω bond wires a supply and 1 pF a pad). The lead-in has a quiet part of 4 ns, in which every transmitter holds its common mode so that the operating point settles (2 ns) and the baseline is taken (2 ns), and a run-in. In the run-in each transmitter sends the symbols of its pattern that come before the compared window, as many as the model keeps of its pulse: the victim the last 34 symbols of its period, 17 ns before symbol 0, and each aggressor the 14 symbols before its offset. Without it the first 34 compared symbols lacked part of their own ISI and the first 14 part of the crosstalk, states that a running link never reaches, and in the sign-off run of 35bde39 the worst eye at every corner was set by one of them (design review, case V10). Only the 127 symbols after the run-in are compared and enter the eye. The three DAC outputs (vtp, vtn, vmid) ride on 1 µF through bench switches until symbol 0. When the clocks start, the slicers' threshold gates take their mean charge from those nets, and at slow_cold the DAC trees give it back with a time constant of about 40 ns, so without the switches the thresholds' common mode sat 12 to 20 mV low through the first 30 ns of symbols. A link that has run for microseconds has no such step. The switches are in the deck only, never in `rx_top`. The run lasts until the last symbol has left the demultiplexer: lead-in, pulse peak, the symbols, 30 symbols of latency, one word and two symbols of margin (finding E4).
7. **Comparison.** The 32-bit words are read 20 ps before every clk250 rising edge and decoded from the thermometer codes. Every sent symbol is compared, at the alignment with the fewest errors, and the bench fails if the run ended before the last one arrived. The eye takes exactly one sample a symbol, at the data slicer clock edge nearest its pulse peak, and fails otherwise. The model assigns its samples to symbols by the same rule.
8. **Agreement.** `eye_model_error_pct` is |model worst eye - transistor worst eye| / transistor worst eye × 100. When the transistor eye is zero or negative the ratio says nothing about the model, so the bench prints no percentage and exits non-zero after printing every other figure.

The model of this lane leaves out two of the stated values of bench `model`: the draw of slicer mismatch offsets and the CTLE signal-pair offset. The schematic lane simulates neither, and trims trained against that draw would put up to 19 mV of offset into slicers that do not have it. The trims therefore cancel only the slicer offset that the slicer bench measures. The stated CTLE noise, slicer noise and jitter stay on for training.

For design work, `--pi-code N`, `--dac-code N`, `--trims t0,...,t7` (signed codes in slicer order u0 m0 l0 u180 m180 l180 e90 e270) and `--aggressor-delay-ps T` (with `--far-offset N` and `--near-offset N`, 0 when not given) replace what the model would choose. A value given this way is printed with the prefix `override_` (for example `override_pi_code = 12`), so that a design run is not taken for a trained one. Training is skipped only when all three codes are given, and the search when the delay is given.

## Figures

| Figure | Meaning |
|---|---|
| `symbol_errors` | symbols in error among those compared |
| `symbols_compared` | every sent symbol, 127 by default |
| `alignment_runner_up_errors` | errors at the next best alignment, which shows that the alignment is unique |
| `eye_upper_mv`, `eye_middle_mv`, `eye_lower_mv`, `eye_min_mv` | transistor vertical eyes at the eye nodes at the data slicers' own clock edges (ck0b and ck180b), over the compared symbols |
| `eye_upper_symbol_above`, `eye_upper_symbol_below` and the four like them | the compared symbols (0 to 126) that set each transistor eye: the lowest sample of the level above and the highest of the level below |
| `model_eye_upper_mv` and the three like it | the model's eyes on the same symbols, codes and alignment |
| `model_eye_upper_symbol_above` and the five like it | the compared symbols that set each of the model's eyes |
| `run_in_victim_symbols`, `run_in_aggressor_symbols`, `first_compared_ns` | the run-in of step 6 and the start of symbol 0 |
| `eye_model_error_pct` | the agreement of step 8 |
| `pi_code`, `dac_code`, `trim_u0` to `trim_e270` | the codes that the logic trained on the model |
| `aggressor_delay_ps`, `far_offset`, `near_offset` | the worst alignment of step 3: the delay that both aggressors run at and the first symbol of each aggressor's pattern |
| `alignment_windows`, `alignment_search_cpu_s` | windows searched in step 3 over every round, and their CPU time |
| `model_lock_time_us`, `model_training_lock_losses`, `training_rounds` | lock time of the last training, from the release of pd, the times lock was lost after it was first gained in that training, and the rounds of steps 2 and 3 |
| `threshold_mv` | vtp - vtn at the DAC code, from the DAC bench |
| `pulse_peak_mv`, `pulse_peak_ps` | peak of the victim's pulse at the eye nodes and its delay after the start of the symbol |
| `sample_phase_error_ps` | ck0 sampling instant at the trained code less the nearest pulse peak |
| `clock_offset_ck0b_ps` and the three like it | mean rising edge of each slice clock in the lane less the instant that the model samples at for that slice's code, positive when the lane is late (design review, finding E2) |
| `energy_pj_per_bit` | power entering `rx_top` over 4 Gb/s during the compared symbols: supply current times the voltage across its rails, plus the charge that the four bench phases and iref put in, at that voltage |
| `supply_ripple_mv` | peak-to-peak of `vpwr_rx - vgnd_rx` at `rx_top` during the compared symbols |
| `margin_upper_above_mv` and the five like it | for each decision level (+T, 0, -T with T from the DAC bench), the nearest sample of the levels above and below it, negative when a symbol is on the wrong side. Slicer offsets and trims are not in T. |
| `lane_stop_ns` | the end of the transient |
| `baseline_mv` | mean eye-node differential over the quiet part of the lead-in, after 2 ns of settling (finding R6) |
| `cal_eye_pp_mv` | eye-node differential left with `cal_en` asserted while data and aggressors run (finding R5) |
| `block_cpu_s` and one figure a block bench, `training_cpu_s`, `alignment_search_cpu_s`, `calibration_cpu_s`, `lane_cpu_s` | CPU seconds of each part (the lane transient with its netlist expansion) |

Two tables are left in the run's `lane/` folder for the plots: `eye_fold.txt`, the eye-node differential over the compared symbols folded on the ck0 sampling edge, and `phase_scan.txt`, the three eyes and six margins with every data-slicer clock edge moved by -16 to +16 interpolator steps (`doc/plots/lane_eye.sh` and `doc/plots/lane_margin_scan.sh` draw them).

The eye is the vertical opening at one instant per symbol, taken from the transient with ngspice's devices, which are silent. A lane of 127 symbols shows that the data path carries data at that corner and proves no error rate.

## Results

These come from the sign-off run of commit c8610fa (`.ci/run` on a clean clone, the sign-off's corner models), with both aggressors at the worst alignment of step 3 and the run-in of step 6. The afe is signoff's extraction of its drawn layout, and every other cell its schematic with estimated wire loads. The figures of 55d0766, before the run-in, and of 181f129, on the schematic afe, are in the README.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| `pi_code`, `dac_code` | 49, 13 | 12, 13 | 10, 14 | 53, 13 |
| `threshold_gain_in_place`, `threshold_gain_slicer_bench` | 1.046, 1.111 | 1.072, 1.083 | 0.992, 1.120 | 1.046, 1.137 |
| `aggressor_delay_ps`, `far_offset`, `near_offset` | 257.8, 478, 442 | 289.1, 56, 1196 | 257.8, 204, 612 | 242.2, 32, 743 |
| `symbol_errors` of `symbols_compared` | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| eyes upper, middle, lower (mV) | 117.2, 113.6, 61.8 | 124.7, 62.9, 91.1 | 59.4, 99.0, 136.1 | 52.8, 101.9, 95.7 |
| compared symbols that set the worst eye, above and below | 78, 2 (lower) | 12, 99 (middle) | 23, 30 (upper) | 10, 26 (upper) |
| `margin_upper_below_mv`, `margin_upper_above_mv` | 57.5, 59.7 | 50.7, 74.0 | 21.4, 38.0 | 28.7, 24.1 |
| model eyes upper, middle, lower (mV) | 118.3, 114.8, 63.5 | 124.4, 57.7, 90.7 | 56.9, 98.6, 138.9 | 52.7, 103.7, 95.8 |
| `eye_model_error_pct` | 2.64 | 8.26 | 4.22 | 0.26 |
| `clock_offset` ck0b, ck90b, ck180b, ck270b (ps) | 0.7, -0.1, 0.7, 0.4 | 0.8, 0.6, 0.1, 0.7 | 0.6, 0.4, 0.2, 0.7 | 0.0, 0.4, 0.4, 0.5 |
| `supply_ripple_mv` | 17.3 | 15.2 | 14.0 | 15.9 |
| `energy_pj_per_bit` | 5.43 | 4.85 | 4.54 | 6.61 |
| `cal_eye_pp_mv` | 1.45 | 1.43 | 1.51 | 1.42 |
| `model_training_lock_losses`, `training_rounds` | 0, 2 | 0, 2 | 0, 2 | 0, 2 |
| CPU-seconds: block benches (of them the threshold transient), alignment search, calibration check, lane transient | 519 (126), 12.7, 69, 1,368 | 478 (109), 7.5, 76, 1,261 | 528 (107), 8.2, 80, 1,383 | 568 (128), 12.1, 63, 1,589 |

The model's worst eye is set by the same two symbols as the transistor eye at every corner. In the run of 55d0766, without the run-in, the worst eyes were 66.5, 61.1, 59.8 and 51.1 mV. The run-in took 4.7 mV off the worst eye at typical, where the search now finds another window, and moved it by +1.8, -0.4 and +1.7 mV at slow, slow_cold and fast, whose windows stayed. The worst eye is still set by a symbol among 0 to 33 at slow, slow_cold and fast, but with the run-in that symbol carries the tails of every symbol before it, as in a link that has run for a long time. `eye_model_error_pct` at slow rose from 7.08 to 8.26%.

At slow the phase scan (`lane/phase_scan.txt`, drawn in `doc/plots/lane_margin_scan_slow.png`) keeps the worst eye open from -78 to +109 ps about the data-slicer clock edges and at 40 mV or more from -31 to +78 ps. Its largest value, 72.1 mV, lies 31 ps after the trained edge, where the trained edge gives 62.9 mV.

`cal_eye_pp_mv` rose from at most 0.06 mV on the schematic to about 1.5 mV on the extracted afe. Each drawn eye node couples about 12 fF more to the signal-pair drain of its own half than to that of the other half, and with the cascodes off the pair's drains still carry the pads' edges through its gate-drain capacitance. That is under one trim step and rides on the 64 decisions of each calibration step.

The margins are taken against vtp - vtn and leave the slicer's threshold gain out. In the runs of d8b1313 and dcd7436 the lane made one error at slow_cold, on symbol 30, a +1 sampled at 185.2 mV that the upper ck0 slicer took for a +3, with 11.3 mV of margin printed below the threshold. The model had trained the DAC with the slicer bench's gain of 1.12, where the slicer in the lane switched at about 0.97 times vtp - vtn (`doc/failures/lane-slow-cold-upper-slicer.md`). With the gain taken in place, training set code 14 there and the lane made no error.

In the sign-off run of commit ba2b5b5 the edge clocks landed 4 to 8 ps earlier than the model put them, and the data clocks within 2 ps, because the interpolator bench loads every clock buffer with the same lumped capacitance, while in `rx_top` ck90b and ck270b each drive one slicer and ck0b and ck180b three. The model now adds each buffer's shift under its real load from `benches/clock_load.sp` (see the model note), and every offset above is within 1.1 ps.

The first lane of this bench, on commit 5a67964, made 56 errors in 127 symbols at typical because every slice's select latches held low and all four clocks rose at one instant. Since then the clock offsets are printed ahead of the eye, so that such a run names its cause.

## Cost

The kit's MOSFET models make netlist expansion slow (see `doc/failures/lane-netlist-expansion.md`), so only the lane transient carries the full `rx_top`. The block benches, the calibration check and the model together cost about a third to a half of the lane transient.

Bench `lane` and bench `model` characterise the same blocks at each corner with the same decks, each bench in its own folder. The block decks are independent except the in-place threshold transient, which takes its clocks' high time from the interpolator deck and its window from the DAC deck and the victim pulse. So `model::measure_parameters` runs them on two threads, the pulse runs and then the threshold transient on one, and the interpolator, DAC, clock-load, slicer and noise decks in turn on the other. Five threads, one a deck, were tried first, but with every corner of benches `lane` and `model` starting at once they put about 40 ngspice runs on 8 cores, and the block decks cost 4 to 8 % more CPU time in the crowd (`doc/failures/ci-cpu-budget.md`). Each run's CPU time is read from its own child process, so the block figures that the benches print are those of their own decks (`doc/failures/lane-shared-block-runs.md`).
