# Short last step and long first step of every quadrant

With the slice of 19da234, the last step of every quadrant (15 to 16, 31 to 32, 47 to 48, 63 to 0) was 7.7 to 8.1 ps at slow and 12.8 ps at typical, while the first step (0 to 1, 16 to 17 and so on) was 16.9 to 17.2 ps at both corners. That set the DNL at slow (0.51 steps), and at slow_cold the code-step bench failed the steps 15 to 16 and 16 to 15 at ten launch times because they moved by only 7.7 to 7.8 ps.

The long first step broke the other rule of the code-step bench as well. At typical a launch of 48 to 47 met the latch pulse, the weight latch took the new value and the select latch resolved to the old one. For one period the slice then ran the new weights on the old input, which is code 49, and that period landed 1.13 steps beyond the line. Any mix of old and new bits can happen, so the first step of each quadrant must not be longer than one step.

The two ends differ because of timing, not sizing. Unit 0 makes the first step of quadrants 0 and 2 and the last step of quadrants 1 and 3 (unit 15 the other way round), so no unit profile can lengthen one and shorten the other. At the end of a quadrant, 15 units mix the later ramp and one mixes the earlier ramp. The earlier phase falls 250 ps after the later one rises, but at slow the output of code 15 rises about 730 ps after the later phase edge, so the mixing is still going on when the earlier ramp turns back up. Its unit then pulls the mix node down instead of up. The 10 µm pull-up of the ramp driver made that return fast.

We tried on a 17-code subset of the delay bench at slow:

| Change | First steps, ps | Last steps, ps | Duty cycle, % high |
|---|---|---|---|
| none | 17.1 to 17.2 | 7.8 to 8.1 | 48 to 52 |
| pull-up 4 µm | 16.4 to 16.6 | 14.8 to 15.5 | 61 to 67 |
| pull-up 6 µm | 17.2 to 17.4 | 12.5 to 12.7 | 55 to 58 |
| pull-up 5 µm, end units 1.6 | 14.7 to 14.8 | 11.3 to 11.6 | 58 to 62 |
| as above, restore PMOS 5 µm | 14.8 to 14.9 | 11.2 to 11.5 | 53 to 56 |

Fix: the ramp driver pull-up is 5 µm, units 0 and 15 are scaled 1.5 instead of 1.86, and the first restore PMOS is 5 µm to pull the duty cycle back. With the delay bench as it stood in 19da234 (schematic) the first steps are 13.6, 13.9 to 14.0, 13.2 to 13.3 and 12.9 ps and the last steps 10.3, 10.4 to 10.6, 11.6 to 11.7 and 8.9 ps at typical, slow, slow_cold and fast. The smaller end units leave more of the S within each quadrant, so INL rose to 0.34, 0.49, 0.75 and 0.83 steps at those corners, and the DNL is 0.34, 0.34, 0.30 and 0.43 steps.

This does not hold at the fast, hot, low-supply crossed corners. There the last step is 7.0 to 7.1 ps (fast_hot_low) and 7.8 ps (fast_hot_low_rc_high), and the code-step bench fails on it, while the first step already brings the worst excess to 0.96 steps at typical_rc_high. The ramp return is not the cause there: on the 17-code subset at fast_hot_low, a 4 µm pull-up (with an 8 µm restore PMOS) moved the last step only from 7.0 to 7.1 ps. The cause was the load of the overlap gate on the later selected phase, and it is mended in `pi-overlap-gate-load.md`.
