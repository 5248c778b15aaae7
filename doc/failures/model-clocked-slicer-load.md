# The model's pulses left out the clocked slicers

The sign-off run of commit f908011 gave `eye_model_error_pct` = 32.5 % at slow, against the 20 % limit. The model put the worst eye (the middle one) at 92.5 mV and the transistor lane at 69.8 mV. A rerun of `rxbench lane --corner slow` outside the sign-off on a copy of commit 19da234 (schematic, corner file `benches/corners/slow.spice`) gave the same picture.

| Eye, mV | upper | middle | lower |
|---|---|---|---|
| model, slow | 111.83 | 92.94 | 116.61 |
| transistor lane, slow | 88.74 | 69.80 | 86.04 |
| model, typical | 96.49 | 111.82 | 115.47 |
| transistor lane, typical | 106.68 | 102.25 | 111.48 |

So it was not the middle eye alone. All three eyes at slow came out 23 to 31 mV smaller on transistors, and the middle one was already the smallest in the model. The slice clocks landed within 1.4 ps of the model's instants, and evaluating the model at the lane's own clock edges moved its eyes by at most 1.4 mV.

## Cause

We fitted the lane's eye-node samples less the model's, symbol by symbol, against the levels of the victim and both aggressors. Two terms carry almost all of it. At slow a +3 symbol gives 10.2 mV less main cursor and 11.3 mV more first post-cursor on transistors, and once these are taken out the difference falls from 11.6 to 1.7 mV rms. At typical the two terms are -9.1 and +9.3 mV, and the difference falls from 10.0 to 1.5 mV rms. The eye node is slower in the lane than in the model's pulse transient.

The pulse transient held all eight slicers in reset. In the lane, about four of them are evaluating at any time, and an input pair with its tail on has a channel under a 9 x 0.2 µm gate on each eye node. We then ran the channel, pads, `afe` and eight slicers alone, without the package, DAC or interpolators, on the lane's own 127 symbols and aggressors at slow, and changed only how the slicers were clocked. The eyes are read at the lane's ck0b and ck180b edges.

| Slicers in the front-end deck | Eyes, mV | rms difference from the lane |
|---|---|---|
| all in reset, as in the model's pulses | 115.40, 95.10, 115.49 | 12.7 mV |
| four of the eight held in evaluation | 99.46, 80.76, 97.23 | 4.5 mV |
| all clocked by the lane's saved ck0b to ck270b waveforms | 91.50, 72.09, 87.33 | 1.65 mV |

The static load explains about half of the two cursor terms. The rest comes from the charge the pairs take at every clock edge. Clocking the slicers is enough to reproduce the lane, so the package, the DAC, the interpolators and the supply ripple add no more than about 2 mV.

## Fix

The pulse transient now runs twice. The first run keeps the slicers in reset and only gives the pulse peak. The second one clocks the slicers from ideal 1 GHz sources, with ramps of 70 ps and 524 ps high, like the slice clocks in the slow lane. Its ck0b first crossed half-rail at the peak of the first run's victim pulse, and now crosses 30 ps after that pulse's balance point (see below). The outer slicers switch at plus and minus two thirds of that peak. The middle and edge slicers get a 30 mV offset, because with zero input the symmetric latches fall either way and left 3.9 mV peak-to-peak of noise on the eye nodes, which spoiled the aggressor pulses. At slow the eye error was 15 % without the offset and 2.4 % with it. The model's three pulses come from the second run.

Before changing the code we checked these pulses offline against the saved lanes at the codes and delays that those lanes had run at.

| Pulses | slow eyes, mV | error | typical eyes, mV | error |
|---|---|---|---|---|
| slicers in reset | 111.83, 92.94, 116.61 | 33.1 % | 96.49, 111.82, 115.47 | 5.7 % |
| clocked, ck0b at the peak | 88.6, 69.1, 90.3 | 1.0 % | 107.9, 102.3, 110.5 | 0.0 % |

The clocked pulse has a kink where the bench's ck0b rises, because the evaluating pairs draw charge there. The model's answer therefore depends on whether it samples before or after that edge. With ck0b placed at the lane's own instant at slow, sampling 5 ps earlier gave 3.3 % and 5 ps later gave 7.7 %. Placing the edge at the peak kept it after the trained sampling instant at slow and typical.

## Result

With the bench's ck0b at the peak, `rxbench lane` on the same copy of commit 19da234 (schematic, outside the sign-off) gave these figures. The trained interpolator code moved by one step at both corners and the worst aggressor delay moved with the new pulses, so the transistor eyes differ from the earlier runs as well.

| Corner | `pi_code`, `dac_code`, `aggressor_delay_ps` | model eyes, mV | transistor eyes, mV | `eye_model_error_pct` |
|---|---|---|---|---|
| slow | 5, 12, 406.2 | 99.31, 80.22, 104.05 | 99.74, 81.66, 99.98 | 1.76 |
| typical | 12, 11, 328.1 | 114.45, 103.01, 115.80 | 117.76, 101.71, 115.24 | 1.29 |

| slow_cold | 3, 12, 328.1 | 115.77, 104.26, 123.87 | 114.99, 103.65, 126.77 | 0.59 |
| fast | 50, 11, 250.0 | 77.20, 74.88, 76.52 | 81.71, 81.27, 81.72 | 7.86 |

The symbol-by-symbol difference fell to 2.4 mV rms at slow and 2.7 mV rms at typical, and the two cursor terms above to 0.5 mV or less. The two pulse transients take 130 to 160 CPU-seconds a corner, against about 36 s for the single one before.

At fast the logic trained its data sample 64 ps after the bench's ck0b edge, and the only term left in the fit is the main cursor, 4.9 mV low for a +3 symbol. The model sampled after the kink. The interpolator code does not follow the peak but the balance point, where the pulse is the same half a UI either side and the edge samples cancel. At the four corners the logic trained 9, 13, 6 and 14 ps (slow, typical, slow_cold, fast) after the balance point of the pulse with the slicers in reset, and 1 to 6 ps from that of the clocked pulse. The bench's ck0b therefore now crosses 30 ps after the balance point, which moves it by less than 6 ps at slow, typical and slow_cold and by 80 ps at fast. A clocked run placed that way at fast gave 83.2, 79.2 and 81.9 mV at the lane's codes, 2.6 % from the transistor eye, with 2.9 mV rms left symbol by symbol.

With ck0b 30 ps after the balance point, `rxbench lane` on the same copy trained the same codes and aggressor delay as above at typical and fast. At typical the model's eyes came to 114.48, 102.97 and 115.71 mV against the same transistor eyes, so `eye_model_error_pct` = 1.24. At fast the model gave 83.18, 79.22 and 81.85 mV against the same transistor eyes, so `eye_model_error_pct` = 2.52. Slow and slow_cold were not rerun, because their bench edge moved by 1 ps or less.
