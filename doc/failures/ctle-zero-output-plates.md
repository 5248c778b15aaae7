# The zero and the output plates alone left the worst alignment short

Without a gate pole, we set CS and the output plates together again. The eyes are model evaluations of fresh schematic pulses, made as the front-end note describes in its section on the gate pole (pulses on the working tree of commit 475e083 with only the CTLE changed, the other blocks from the same commit, the alignment search of commit 677b596). Each cell gives the eye over 4,094 symbols at the worst delay and then the worst eye of the alignment search, in mV. Blank cells were not run.

| CS (µm) | Output plates (µm) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| 17 | 5.6 (as before) | 71.6, 57.2 | 38.4, 21.1 | 66.1, 47.4 | 44.3, 36.9 |
| 18.25 | 5.6 | 73.4, 67.1 | 43.7, 24.9 | 65.5, 45.1 | 61.9, 50.5 |
| 19.5 | 5.6 | | 34.7, 15.0 | | 51.5, 49.4 |
| 17 | 5.0 | | 62.6, 43.3 | | 49.4, 38.1 |
| 17.6 | 5.0 | 69.2, 64.8 | 59.5, 40.6 | 62.0, 56.9 | 58.0, 45.0 |
| 18.25 | 5.0 | 59.6, 55.7 | 55.1, 36.7 | 52.3, 48.5 | 53.6, 46.2 |
| 17.6 | 4.6 | | 63.7, 44.8 | | 52.2, 41.4 |
| 18.25 | 4.6 | | 54.9, 45.5 | | 46.0, 42.4 |

A larger CS lowers the zero and gives more gain from 0.5 to 2 GHz. That helps fast, whose first post-cursor it removes, and beyond about 18 µm it pushes slow's second post-cursor further negative (-26 mV at 18.25 µm). Smaller output plates give slow the gain at 1 to 2 GHz that it lacks, and hand fast and slow_cold more crosstalk above 2 GHz. CS at 17.6 µm with 5 µm plates met 48 mV at every corner over 4,094 symbols (58 mV at the worst corner), but the alignment search left 40.6 mV at slow and 45.0 mV at fast. At slow the logic trained one code early of the best eye there (50.5 mV one code later), and at fast no code was more than 0.1 mV better than the trained one, so fast needed less crosstalk and not a better phase.

These two capacitors trade slow against fast and cannot raise both, because both are RC products with the load or RS and move with the corner together. The kept design adds a gate pole near 4.3 GHz, which cuts the gain above 3 GHz that fast has most of, and keeps CS at 17.3 µm with 5 µm plates (front-end note, section on the gate pole).
