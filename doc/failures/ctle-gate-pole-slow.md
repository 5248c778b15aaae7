# A gate pole with 4 µm plates closed the slow eye

To take the gain above Nyquist away from the crosstalk, we put a 300 Ω res_high_po strip (5.73 × 4.02 µm) between each pad and its gate of the CTLE pair, after the termination, with two 4 × 4 µm MIM plates across the gates. With the gate capacitance that is a pole near 2.5 GHz at typical. The rest of the CTLE was unchanged in the first try. The second try also took CS from 17 to 18.25 µm, to win back the first post-cursor that the pole adds.

It worked at fast and typical and failed at slow. The eyes below are model evaluations of fresh schematic pulses, made as the front-end note describes in its section on the gate pole (pulses on the working tree of commit 475e083 with only the CTLE changed, the other blocks from the same commit, the alignment search of commit 677b596). "4,094 symbols" is `eye_aggressors_mv`, and "alignment" is the worst eye of the alignment search.

| Front end | Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| as before (CS 17 µm, plates 5.6 µm) | quiet eye (mV) | 135.4 | 102.8 | 134.3 | 118.5 |
| | 4,094 symbols (mV) | 71.6 | 38.4 | 66.1 | 44.3 |
| | alignment (mV) | 57.2 | 21.1 | 47.4 | 36.9 |
| | h1/h0 at the trained phase | +3.2% | +6.8% | +3.5% | +3.9% |
| gate pole, CS 17 µm | quiet eye (mV) | 131.4 | 80.5 | 117.3 | 121.4 |
| | 4,094 symbols (mV) | 73.2 | 23.8 | 57.1 | 60.1 |
| | alignment (mV) | 65.2 | 8.6 | 42.1 | 53.2 |
| | h1/h0 at the trained phase | +2.8% | +9.0% | +4.9% | +3.5% |
| gate pole, CS 18.25 µm | quiet eye (mV) | 142.9 | 86.6 | 120.4 | 139.1 |
| | 4,094 symbols (mV) | 82.6 | 26.9 | 57.0 | 72.4 |
| | alignment (mV) | 72.1 | 10.8 | 40.5 | 65.7 |
| | h1/h0 at the trained phase | +0.6% | +6.2% | +3.5% | +0.2% |

The pole is the RC of a res_high_po strip and MIM plates, so it moves with the corner like the zero and the output pole do. One strip times one plate is 0.74 of its typical value at fast and 1.34 at slow, so the pole sat near 3.3 GHz at fast and 1.9 GHz at slow (AC from the pads to the gates, schematic). At slow the front end already has the least gain above 1 GHz, because its RC products are the longest and its pair has the least gm (11.8 mS against 15.7 mS at typical and 24.0 mS at fast, from the operating point of `benches/ctle.sp`). The pole then added post-cursor, the logic trained 5 to 6 codes later than before, and the quiet eye at the trained phase fell from 103 to 81 and 87 mV. Even at the best code the slow eye over 4,094 symbols was 32 mV with CS at 18.25 µm, so the training phase was not the whole loss. At fast the same pole took the crosstalk above 2 GHz, which is largest there, and the eye rose by 16 to 28 mV.

The two corners want opposite things above Nyquist: fast wants less gain and slow wants more, while every RC of the kit's resistors and MIM, and the pair's gm, give fast the higher frequencies. The kept design uses a pole near 4.3 GHz at typical, made of a shorter strip and 3 µm plates, and smaller output plates to give slow back its gain at 1 to 2 GHz (front-end note, section on the gate pole).
