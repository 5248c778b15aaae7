# One symbol error at slow_cold at the worst aggressor alignment

In the sign-off run of commit d8b1313 (clean clone, schematic), the lane at slow_cold made one error in 127 symbols. It ran at the worst aggressor alignment that the model found (265.6 ps, far-end offset 204, near-end offset 612) with the trained codes (interpolator 10, DAC 13, every trim 0). Symbol 30, a +1, came out as a +3. Its eye-node sample at the ck0b edge was 185.2 mV, and it stays between 185 and 188 mV for 30 ps after the edge, so the sample did not move under the slicer. The eye was open: 65.1 mV at the upper threshold, 98.7 and 137.6 mV at the others, and no other +1 symbol came above 162 mV. Typical and slow made no error in the same run.

The DAC gives 196.4 mV between vtp and vtn at code 13, and the slicer bench puts the upper slicer's switching point at about 1.08 times that, so the model expects the u0 slicer to switch near 213 mV, 28 mV above the sample that it took as a +3. The margin that the lane bench prints against the DAC volts alone was 11.3 mV, so the margin figures did not show the fault either, because they leave the slicer out.

The cause is not found yet. The DAC note gives one candidate. When the clocks start, the slicers' gate charge kicks vtp and vtn, and at slow_cold the outputs recover with a time constant of more than 40 ns. With four slicers on the DAC the kickback bench saw 6.6 to 7.8 mV in the first nanosecond and a mean shift of 5.5 mV from 20 to 40 ns at slow_cold. The lane has eight slicers on the DAC's taps and starts its symbols 6 ns after its operating point, so symbol 30 is decided 21 ns into the run. The lane saves neither vtp nor vtn, so this run cannot tell how far they had moved. The next step is a lane run at slow_cold that saves both outputs and the u0 slicer's decision, to find how much of the 28 mV is the DAC and how much the slicer.

The error came with the worst alignment and the gate pole together: the search put one +1 symbol within 11 mV of the DAC threshold, which no earlier lane had done, and the gate pole moved the trained code from 7 to 10. Row `lane_corners` stands in `signoff/pending` with this figure.
