# One symbol error at slow_cold at the worst aggressor alignment

In the sign-off runs of commits d8b1313 and dcd7436 (clean clones, schematic), the lane at slow_cold made one error in 127 symbols. It ran at the worst aggressor alignment that the model found (265.6 ps, far-end offset 204, near-end offset 612) with the trained codes (interpolator 10, DAC 13, every trim 0). Symbol 30, a +1, came out as a +3. Its eye-node sample at the ck0b edge was 185.2 mV, the eye was open (65.1 mV at the upper threshold, 98.7 and 137.6 mV at the others), and no other +1 symbol came above 162 mV. Typical and slow made no error in the same runs.

The DAC gave 196.4 mV between vtp and vtn at code 13. The model put the upper slicer's switching point at its threshold gain times that, 1.12 × 196.4 = 220 mV, with the gain from the slicer bench. So the model expected 35 mV of margin where the lane had none.

## Cause

The threshold pair and the eye pair of a slicer share one tail, so the switching point depends on the common modes of the two pairs and not only on vtp - vtn. In the lane they differ while the slicer decides. Each rising slice clock kicks the eye nodes' common mode up by about 30 mV for some 60 ps, while vtp and vtn, on 0.8 pF each, move by about 3 mV. The slicer bench drives both pairs from ideal sources at one common mode and gives a gain of 1.12 at slow_cold. In the lane the gain was about 0.97, so code 13 put the switching point near 191 mV, 6 mV above the sample.

A start-up step made it worse. When the clocks start, the slicers' threshold gates take their mean charge from vtp, vtn and vmid, and at slow_cold the DAC trees give it back with a time constant of about 40 ns. Through the first 30 ns of symbols the thresholds' common mode sat 12 to 20 mV below its operating point, and 25 to 45 mV below the eye nodes' at the clock edges.

The runs behind this, all at slow_cold with the alignment and codes above, outside `signoff` through `benches/run.sh` and the project's corner file, on the tree of commit 23356be, schematic:

| Run | What it showed |
|---|---|
| the lane deck again, 26 ns, saving the DAC outputs and the u0 slicer's nodes | symbol 30 decided +3 again; eye common mode 35 to 50 mV above the thresholds' at every ck0b edge, also with no signal |
| the same with vtp, vtn and vmid held on 1 µF through switches until 6 ns | thresholds' mean common mode 8 mV below the eye nodes' instead of 25 mV, and symbol 30 still decided +3 |
| the u0 slicer alone, on the last run's ep, en, vtp, vtn and ck0b as ideal sources | decided +3, as in the lane; it switched 4.9 mV below the sample, at 0.97 times vtp - vtn |
| the same with the eye nodes' common mode held at its mean | decided +1 |
| the same with vtp and vtn riding on the eye nodes' common mode | decided +1 |
| the slicer alone at equal common modes, the input 17.5 mV under the threshold at the edge and then rising as in the lane | switching point 2 mV lower than with a steady input, so the aperture costs little |

Our first reading had been the slicer's aperture: with 17.5 mV of overdrive against vtp - vtn, it was still undecided 160 ps after the edge while the eye rose towards the next symbol, a +3. The last row shows that a slicer at equal common modes does not decide on what follows the sample. The slow decision came from the small real overdrive.

## Fix

The model now takes the outer slicers' threshold gain in place (model note, "Parameters from the block benches"): the DAC at code 14 on the eight clocked slicers behind the front end, its outputs held until 5 ns, with the eye nodes rising slowly through the threshold. The lane deck holds the three DAC outputs on 1 µF through bench switches until its lead-in ends, so that it starts as a link that has run for microseconds. The slicer itself is unchanged.

| Attempt | Commit | In-place gain at slow_cold | Lane at slow_cold (`signoff sim ... lane --corner slow_cold`, schematic) |
|---|---|---|---|
| in-place deck with the pulse decks' slice clocks (524 ps high), lane deck with settled thresholds | 14cd120 | 1.078 | DAC code 13 again, 1 error (symbol 30), 10.8 mV of margin below the upper threshold against the DAC volts, eye 64.6 mV, model agreement 3.21 % |
| slice clocks high for the interpolator bench's mean high time (45.2 %) | 0861384 | 0.981 | DAC code 15, no error, 41.0 mV of margin below the upper threshold and 23.6 mV above it against the DAC volts, eye 64.6 mV, model agreement 3.22 % |

Bench `model` trained code 14 with the first attempt's gain, but bench `lane` trains without the stated mismatch draw and came back to 13. The second attempt cleared the error. In the clean-clone sign-off run of commit 181f129, where the in-place ramp starts from zero (`doc/failures/model-threshold-ramp-range.md`), the gain read 0.993, training set code 14, and the lane made no error at any corner, with 26.1 mV of margin below the upper threshold and 38.7 mV above it at slow_cold. Its margins are printed against vtp - vtn, so with the lane's gain of about 0.97 the switching point lies some 7 mV lower, about 34 mV above the highest +1 sample and 30 mV below the lowest +3 one. The first attempt's gain was still well above the lane's 0.97 because its bench clocks were high for 524 ps. In the slow_cold lane they are high for 456 ps, so the other phase's slicers go into reset 44 ps before the ck0b edge rather than 24 ps after it. The same deck rerun by hand with 456 ps of high time read 0.992.

A slicer whose threshold does not depend on the common mode, or a kick on vtp and vtn that matches the eye nodes', would remove the cause rather than measure it. The pulse decks still clock the slicers for 524 ps at every corner.
