# One symbol error at slow_cold at the worst aggressor alignment

In the sign-off run of commit d8b1313 (clean clone, schematic), the lane at slow_cold made one error in 127 symbols. It ran at the worst aggressor alignment that the model found (265.6 ps, far-end offset 204, near-end offset 612) with the trained codes (interpolator 10, DAC 13, every trim 0). Symbol 30, a +1, came out as a +3. Its eye-node sample at the ck0b edge was 185.2 mV, and it stays between 185 and 188 mV for 30 ps after the edge, so the sample did not move under the slicer. The eye was open: 65.1 mV at the upper threshold, 98.7 and 137.6 mV at the others, and no other +1 symbol came above 162 mV. Typical and slow made no error in the same run.

The DAC gives 196.4 mV between vtp and vtn at code 13, and the slicer bench puts the upper slicer's switching point at about 1.08 times that, so the model expects the u0 slicer to switch near 213 mV, 28 mV above the sample that it took as a +3. The margin that the lane bench prints against the DAC volts alone was 11.3 mV, so the margin figures did not show the fault either, because they leave the slicer out.

The cause is not the DAC but the slicer's aperture. The DAC note gives that candidate: when the clocks start, the slicers' gate charge kicks vtp and vtn, and at slow_cold the outputs recover with a time constant of more than 40 ns. We ran the lane deck of that run again at slow_cold through `benches/run.sh` (the project's corner file, outside `signoff`), saving vtp - vtn and both outputs of the u0 slicer. It made the same error on symbol 30, with the same sample of 185.16 mV. vtp - vtn started at 196.4 mV at the operating point, rose to a mean of 201 mV by 20 ns and held 202.5 mV at the ck0b edge of symbol 30 (22.96 ns), so the DAC moved the threshold up by 6 mV, not down. The u0 slicer's output went high for that symbol, so in the lane it switched at or below 185 mV with 202.5 mV on its threshold pair, at least 17 mV below the threshold itself and 34 mV below the model's 1.08 times it. The same rerun shows why. At the ck0b edge of symbol 30 the eye nodes were 17.5 mV below vtp - vtn, a small overdrive, and the slicer was still undecided 160 ps later (its output rose only after that). Meanwhile the eye nodes moved on towards symbol 31, a +3 at 332 mV: they crossed vtp - vtn 90 ps after the edge and were 29 mV above it at 160 ps, and the kickback of the three ck0b slicers took vtp - vtn down by 4 mV over the same time. A StrongARM with so little overdrive at slow_cold integrates its input for about 100 ps after the clock edge, so it decided on what came after the sample and not on the sample. The model and the lane bench both read the eye at the clock edge, so neither sees this. Symbol 26, 123 mV below the threshold, was decided correctly with the eye falling after the edge.

So the cause is the slicer's aperture at slow_cold on a +1 symbol sampled close below the upper threshold and followed by a rising edge to +3, a combination that the worst-alignment search made and that no earlier lane had. The fix has not been tried. It can come from the slicer (a shorter integration at slow_cold), from the sampling phase (an earlier data sample, with the edge slicers kept at the crossing), or from the threshold (a DAC code set from the eye and not from 2L/3), and the model must then read each sample over the slicer's aperture rather than at the edge.

Two runs with codes set by hand, outside `signoff` (`rxbench lane --corner slow_cold` with the alignment above and every trim at 0, on the tree of commit 4f66197, schematic), show which way a fix can go. They are design runs, not trained ones, and their figures carry the `override_` prefix. With the interpolator one code earlier (9) and DAC code 13, symbol 30 was again taken for a +3, with 17.4 mV of margin below the threshold and a 74.3 mV eye. With interpolator code 10 and DAC code 14 (211.5 mV), no symbol was in error, with 26.3 mV of margin below the threshold, 38.7 mV above it and a 65.0 mV eye. The threshold, one DAC step higher, clears the slicer's aperture here, and an earlier sample does not.

The error came with the worst alignment and the gate pole together: the search put one +1 symbol within 11 mV of the DAC threshold, which no earlier lane had done, and the gate pole moved the trained code from 7 to 10. Row `lane_corners` stands in `signoff/pending` with this figure.
