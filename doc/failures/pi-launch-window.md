# Launch times between the code-step bench's samples

`benches/pi_step.sp` launches each step type at eight times, 125 ps apart. To see what happens between them, we ran one step at a time (the bench's control drive, phases and load, one launch per run) at slow_cold and moved the launch in steps of 5 to 25 ps. The excess is measured as in the bench, against the line between the settled old and new phases (schematic).

On the slice of 477d965 the step 16 to 15 lands within 0.7 steps of the line for every launch except a window about 15 ps wide. Launched 0.32, 0.325 and 0.33 ns into the period it gives 0.98, 1.35 and 0.89 steps, so the architecture's rule is broken there although the bench passes. The slice before the overlap-gate change (d1dd064) has the same kind of window at another time: 1.21 steps at 0.22 ns, 0.14 at 0.21 ns and 0.87 at 0.23 ns. The step 48 to 47 (every 5 ps from 0.70 to 0.87 ns) stays below 0.74 steps and 0 to 63 (every 25 ps) below 0.06 on the present slice.

At 0.325 ns the launch meets the end of the latch pulse. The A select is written only part of the way to its new level, and when the latch shuts its feedback first pulls it back toward the old level, because the inverter after the held node has not flipped yet. The node then stays between 0.35 and 0.65 V for about 250 ps before it resolves. Both pass gates conduct during that time, neither ph0 nor ph180 reaches ramp A, and unit 15, which the same launch moved to input A, holds the mix node back with a ramp that never falls. That one period comes 21 ps late.

Two changes were tried on the present slice, and neither closed the window:

| Change | Worst excess in the window, steps |
|---|---|
| none | 1.35 (0.325 ns) |
| feedback devices 0.84 µm instead of 0.42 µm | 1.36 (0.32 ns) |
| feedback switched on two inverters after en, so the held node's inverter can flip first | 1.32 (0.33 ns) |

The failure is open. A fix has to make a half-written select harmless for that period, for example by a select path with more gain ahead of the pass gates, rather than by a stronger feedback. The other corners and the other step types were not swept this way.
