# Lane bench

Bench `lane` runs the whole receiver on transistors. One program, `rxbench` (`tools/rxbench.cpp`), does it at one corner: it measures the blocks that the codes depend on, picks the codes, runs the lane with both aggressors, and compares the symbols that come out of the demultiplexer with those that were sent. Under `signoff` it takes the corner's models from `$SIGNOFF_HEADER` and the leaf cells from `$SIGNOFF_NETLIST`, and adds `spice/afe.sp` and `spice/rx_top.sp` from the tree. Outside it (`make lane`) it uses `benches/corners/` and every file under `spice/`.

## Steps

1. **Step response.** The victim transmitter steps from 0 V differential to a run of +3 symbols through the channel, the pads and the `afe` cell, with the eye nodes loaded by eight slicers held in reset. The single-symbol pulse is the step less itself one UI later. Its peak gives the outer level L and the sampling delay after the start of a symbol.
2. **Interpolator code.** `benches/pi.sp` gives the delay from the ck0 bench phase to the clock buffer output for all 64 codes. We take the code whose ck0 edge falls nearest the pulse peak of the even symbols.
3. **DAC code.** `benches/dac.sp` gives vtp - vtn for all 32 codes. We take the code nearest 2L/3.
4. **Calibration check.** The front end runs with `cal_en` asserted while the victim and both aggressors transmit, and the bench prints the peak-to-peak eye-node differential that is left (`cal_eye_pp_mv`).
5. **Lane.** 200 PRBS7 PAM4 symbols after a 10 ns lead-in, with the PRBS9 far-end and PRBS11 near-end aggressors, through the coupled channel into `rx_top` with every block on transistors. The trims are at zero.
6. **Comparison.** The 32-bit words are read at every clk250 rising edge, decoded from the thermometer codes, and the last 127 received symbols (one PRBS7 period) are aligned with those sent.

Steps 2 and 3 stand in for the logic, which is not built yet. The rule (interpolator code at the pulse peak, DAC code at two thirds of the measured outer level, trims at zero) is written here once, and the item `codes-from-logic` stays in `signoff/pending` until the logic trains the codes on the model.

## Figures

| Figure | Meaning |
|---|---|
| `symbol_errors` | symbols in error among those compared |
| `symbols_compared` | 127, one period of the PRBS7 symbol sequence |
| `alignment_runner_up_errors` | errors at the next best alignment, which shows that the alignment is unique |
| `eye_upper_mv`, `eye_middle_mv`, `eye_lower_mv`, `eye_min_mv` | vertical eyes at the eye nodes at the data slicers' own clock edges (ck0b and ck180b), over the compared symbols |
| `energy_pj_per_bit` | mean supply current of `rx_top` times the supply, over 4 Gb/s, during the compared symbols |
| `baseline_mv` | mean eye-node differential over the lead-in (design review, finding R6) |
| `cal_eye_pp_mv` | eye-node differential left with `cal_en` asserted while data and aggressors run (finding R5) |
| `outer_level_mv`, `pi_code`, `dac_code`, `threshold_mv` | the stand-in codes and what they came from |
| `lane_cpu_s` | CPU seconds of the lane transient alone, netlist expansion included |

The eye is the vertical opening at one instant per symbol, taken from the transient with ngspice's devices, which are silent. A lane of 127 symbols shows that the data path carries data at that corner and proves no error rate.

## Cost

The kit's MOSFET models make netlist expansion slow (see `doc/failures/lane-netlist-expansion.md`), so only the lane transient carries the full `rx_top`.
