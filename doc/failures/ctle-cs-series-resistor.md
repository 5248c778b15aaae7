# A resistor in series with CS did not make the CTLE track the corners

Above its zero the CTLE's gain is close to gm times the load, and the pair's gm spreads 2:1 over the corners (24.0 mS at fast, 15.7 mS at typical, 11.8 mS at slow, operating point of `benches/ctle.sp`). A resistor in series with CS leaves some degeneration at high frequencies, so the gain there becomes partly a ratio of resistors. We hoped that this would take gain above Nyquist from fast and leave slow its gain. We split the resistor into two res_high_po strips of 5.73 × 0.5 µm, one on each side of CS (101 Ω each, the shortest strip that a generator draws), and also tried two such strips in parallel on each side (50.5 Ω each).

It did not narrow the spread. From the pads to the eye nodes, the gain at 2 GHz was 3.96 dB higher at fast than at slow with 50.5 Ω a side, against 3.43 dB on the front end as it was, and at 4 GHz the difference went from 6.10 to 5.75 dB (AC, schematic). The resistor took gain from every corner alike, because the zero, the output pole and the resistor itself also move with the corner. gm is only one part of the spread.

The eyes show the same. They come from the pulses of the front end as it was, filtered by the ratio of the two front ends' AC responses from the victim transmitter to the eye nodes, which is the same filter for the victim and both aggressors because all three reach the CTLE through the pads. On the design with CS at 17.6 µm and 5 µm output plates this estimate came within 2.5 mV of the eyes from its own schematic pulses at every corner. The model evaluation is that of the front-end note's section on the gate pole. Each cell gives the eye over 4,094 symbols at the worst delay and then the worst eye of the alignment search, in mV (model, on schematic AC responses).

| Resistor a side | CS (µm) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| none (as before) | 17 | 71.6, 57.2 | 38.4, 21.1 | 66.1, 47.4 | 44.3, 36.9 |
| 101 Ω | 17 | 35.9, 23.2 | -18.4, -31.4 | 0.1, -13.8 | 50.5, 37.7 |
| 50.5 Ω | 17 | 59.2, 47.5 | 11.1, -3.7 | 36.1, 19.5 | 52.8, 43.7 |
| 50.5 Ω | 19 | 56.8, 40.3 | -14.8, -30.8 | 14.3, -3.7 | 68.3, 62.8 |
| 101 Ω | 20 | 6.5, -8.3 | -61.1, -75.2 | -44.4, -59.5 | 55.8, 43.1 |

Fast gained a little, and slow and slow_cold lost their eyes, because the first post-cursor at the trained phase rose to 7 to 18% of the main cursor there. A larger CS, which lowers the zero to give the gain back, took slow further down. We did not run pulses of these front ends.
