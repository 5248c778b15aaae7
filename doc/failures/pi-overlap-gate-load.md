# Overlap gate loaded the later phase

At the two fast, hot, low-supply crossed corners the last step of every quadrant (15 to 16, 31 to 32, 47 to 48, 63 to 0) was 7.0 ps (fast_hot_low) and 7.8 ps (fast_hot_low_rc_high), under half a step, and `benches/pi_step.sp` failed there. The same step was 8.9 ps at fast and 10.3 ps at typical, so the effect was there at every corner and only crossed the limit at those two.

We looked for it on a copy of the delay bench cut down to codes 12 to 19 (schematic, fast_hot_low, slice of 4f4c6db). The codes landed at 731.4, 743.6, 755.3, 767.1, 774.1, 787.3, 804.1 and 821.4 ps. Code 16 was then run with its own weights (all 16 units on B) but with the old select, ph0 instead of ph180 on the input that carries no weight. It landed at 777.0 ps, 2.9 ps later than code 16 proper (2.3 ps at fast). So the switch of an input with no weight moved the edge, and that shift came straight off the last step.

Two suspects were ruled out first:

| Change to the slice | Code 16 with old select, minus code 16, ps | Step 15 to 16, ps |
|---|---|---|
| none | 2.9 | 7.0 |
| latch pulse from an ideal source at a fixed time | 4.0 | 5.9 |
| internal nodes of every disabled unit leg tied to its rail | 2.7 | 7.2 |

The waveforms then showed that ramp B of code 16 ran about 10 mV ahead with the new select, because its select node rose faster over the upper half of its swing. The overlap gate (`bothb`, the three-input NAND that starts the latch pulse) hung directly on both select nodes. Its stack conducts only while the other selected phase is high, and then the gate's pull-down adds channel and Miller charge to the rising node. That happens on the rising edge of the later of the two selected phases and never on the earlier one. Within a quadrant the later phase carries more weight as the code rises, so every step there was slightly long. At the boundary the later phase moves to the input that carries no weight (ph180 at code 16), the weighted ramp is suddenly unloaded, and the whole lag returns at once as a short step.

Fix: each select node now drives a small NAND (gated by `pdb`, so it is quiet in power-down) and an inverter, and the overlap gate reads those copies (`sense_a`, `sense_b`). The select node sees one small load that switches alike on every edge. On the same cut-down bench at fast_hot_low, code 16 with the old select now lands 0.45 ps from code 16 proper, and the codes 13 to 18 land at 722.6, 734.1, 745.8, 755.3, 768.5 and 785.1 ps, so the last step is 9.4 ps. The full delay bench gave last steps of 12.7, 13.1 to 13.3 and 11.0 ps at typical, slow and fast on that slice. The copies cost about 115 µW a slice at typical (slice and buffer at code 8, 2567 to 2683 µW), because they switch about 20 fF of gate each period, while each bench phase loses about 8 fF of load. The pulse now opens about 0.1 ns later than before at slow_cold.

On the slice as committed in 477d965, with the restore and select-latch changes as well, the last step is 9.4 ps at fast_hot_low and 10.0 ps at fast_hot_low_rc_high, and `benches/pi_step.sp` passes at the four corners and all seven crossed corners.

An ungated inverter pair was tried first. It drew 93 to 108 µW in power-down, because the bench phases keep running there.

The later pulse moved a race in `benches/pi_step.sp` at slow_cold onto one of its launch times. See `pi-select-feedback.md` for the select latch change that this needed.
