# Lane bench

Bench `lane` runs the whole receiver on transistors. One program, `rxbench` (`tools/rxbench.cpp`), does it at one corner: it measures the blocks that the codes depend on, picks the codes, runs the lane with both aggressors, and compares the symbols that come out of the demultiplexer with those that were sent. Under `signoff` it takes the corner's models from `$SIGNOFF_HEADER` and the leaf cells from `$SIGNOFF_NETLIST`, and adds `spice/afe.sp` and `spice/rx_top.sp` from the tree. Outside it (`make lane`) it uses `benches/corners/` and every file under `spice/`.

## Steps

1. **Step response.** The victim transmitter steps from 0 V differential to a run of +3 symbols through the channel, the pads and the `afe` cell, with the eye nodes loaded by eight slicers held in reset. The single-symbol pulse is the step less itself one UI later. Its peak gives the outer level L and the sampling delay after the start of a symbol.
2. **Interpolator code.** `benches/pi.sp` gives the delay from the ck0 bench phase to the clock buffer output for all 64 codes. We take the code whose ck0 edge falls nearest the pulse peak of the even symbols.
3. **DAC code.** `benches/dac.sp` gives vtp - vtn for all 32 codes. We take the code nearest 2L/3.
4. **Calibration check.** The front end runs with `cal_en` asserted while the victim and both aggressors transmit, and the bench prints the peak-to-peak eye-node differential that is left (`cal_eye_pp_mv`).
5. **Lane.** 127 PRBS7 PAM4 symbols after a 10 ns lead-in, with the PRBS9 far-end and PRBS11 near-end aggressors (both delayed by `--aggressor-delay-ps`, 0 by default), through the coupled channel into `rx_top` with every block on transistors. The supply reaches `rx_top` through the package model (two 1 nH, 0.1 Ω bond wires a supply and 1 pF a pad). The run lasts until the last symbol has left the demultiplexer: lead-in, pulse delay, the symbols, 30 symbols of latency, one word and two symbols of margin.
6. **Comparison.** The 32-bit words are read 20 ps before every clk250 rising edge and decoded from the thermometer codes. Every sent symbol is compared, at the alignment with the fewest errors, and the bench fails if the run ended before the last one arrived. The eye takes exactly one sample a symbol, at the data slicer clock edge nearest its pulse peak, and fails otherwise.

The codes can be given with `--pi-code N --dac-code N --trims t0,...,t7` (signed trim codes in slicer order u0 m0 l0 u180 m180 l180 e90 e270). A code that is not given comes from the stand-in rule, and its figure is printed with the prefix `standin_`.

Steps 2 and 3 stand in for the logic, which is not built yet. The rule (interpolator code at the pulse peak, DAC code at two thirds of the measured outer level, trims at zero) is written here once, and the item `codes-from-logic` stays in `signoff/pending` until the logic trains the codes on the model.

## Figures

| Figure | Meaning |
|---|---|
| `symbol_errors` | symbols in error among those compared |
| `symbols_compared` | every sent symbol, 127 by default |
| `alignment_runner_up_errors` | errors at the next best alignment, which shows that the alignment is unique |
| `eye_upper_mv`, `eye_middle_mv`, `eye_lower_mv`, `eye_min_mv` | vertical eyes at the eye nodes at the data slicers' own clock edges (ck0b and ck180b), over the compared symbols |
| `energy_pj_per_bit` | power entering `rx_top` over 4 Gb/s during the compared symbols: supply current times the voltage across its rails, plus the charge that the four bench phases and iref put in, at that voltage |
| `supply_ripple_mv` | peak-to-peak of `vpwr_rx - vgnd_rx` at `rx_top` during the compared symbols |
| `margin_upper_above_mv` and the five like it | for each decision level (+T, 0, -T with T from the DAC bench), the nearest sample of the levels above and below it, negative when a symbol is on the wrong side; slicer offsets and trims are not in T |
| `aggressor_delay_ps`, `lane_stop_ns` | the aggressor delay and the end of the transient |
| `baseline_mv` | mean eye-node differential over the lead-in (design review, finding R6) |
| `cal_eye_pp_mv` | eye-node differential left with `cal_en` asserted while data and aggressors run (finding R5) |
| `outer_level_mv`, `pi_code`, `dac_code`, `threshold_mv` | the codes and what they came from (`standin_pi_code`, `standin_dac_code` and `standin_trim_*` when the stand-in rule chose them) |
| `lane_cpu_s` | CPU seconds of the lane transient alone, netlist expansion included |

The eye is the vertical opening at one instant per symbol, taken from the transient with ngspice's devices, which are silent. A lane of 127 symbols shows that the data path carries data at that corner and proves no error rate.

## Cost

The kit's MOSFET models make netlist expansion slow (see `doc/failures/lane-netlist-expansion.md`), so only the lane transient carries the full `rx_top`.
