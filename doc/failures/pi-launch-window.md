# Launch times between the code-step bench's samples

`benches/pi_step.sp` used to launch each step type at eight times, 125 ps apart. To see what happens between them, we ran one step at a time (the bench's control drive, phases and load, one launch per run) at slow_cold and moved the launch in steps of 5 to 25 ps. The excess is measured as in the bench, against the line between the settled old and new phases (schematic).

On the slice of 477d965 the step 16 to 15 lands within 0.7 steps of the line for every launch except a window about 15 ps wide. Launched 0.32, 0.325 and 0.33 ns into the period it gives 0.98, 1.35 and 0.89 steps, so the architecture's rule is broken there although the eight-launch bench passes. The slice before the overlap-gate change (d1dd064) has the same kind of window at another time: 1.21 steps at 0.22 ns, 0.14 at 0.21 ns and 0.87 at 0.23 ns. The step 48 to 47 (every 5 ps from 0.70 to 0.87 ns) stays below 0.74 steps and 0 to 63 (every 25 ps) below 0.06 on that slice. At typical the window of 16 to 15 sits at 0.225 ns (0.92 steps at 5 ps spacing).

At 0.325 ns the launch meets the end of the latch pulse. The A select is written only part of the way to its new level, and when the latch shuts its feedback first pulls it back toward the old level, because the inverter after the held node has not flipped yet. The node then stays between 0.35 and 0.65 V for about 250 ps before it resolves. Both pass gates conduct during that time, neither ph0 nor ph180 reaches ramp A, and unit 15, which the same launch moved to input A, holds the mix node back with a ramp that never falls. That one period comes 21 ps late.

## Why more gain in the select latch did not help

The sweep shows a second, deterministic part. A select that is written completely but late in the pulse switches ramp A late, and unit 15 is already on A. Near the end of the pulse the excess grows almost one for one with the switch time (0.60 steps at a launch of 0.30 ns, 0.67 at 0.31 and 0.98 at 0.32), so the latest select that still resolves to the new phase lands close to one step out before any metastability is added. A latch that resolves faster only moves the peak.

The earlier attempts on the slice of 477d965 (one-step runs at slow_cold, 16 to 15):

| Change | Worst excess in the window, steps |
|---|---|
| none | 1.35 (0.325 ns) |
| feedback devices 0.84 µm instead of 0.42 µm | 1.36 (0.32 ns) |
| feedback switched on two inverters after en, so the held node's inverter can flip first | 1.32 (0.33 ns) |

The third round tried these, with the same runs:

| Change | Result, steps |
|---|---|
| clocked keeper 1.68/3.36 µm | 1.35 at 0.30 ns, 0.47 for launches after the pulse |
| clocked keeper 2.52/5.04 µm | 1.31 at 0.29 ns, 0.68 after the pulse |
| a separate fast inverter and clocked inverter (1.0/2.0 µm) as feedback on the held node | 1.16 at 0.30 ns, 0.27 after the pulse |
| cross-coupled select latch written from s and its complement, sb and sl taken from it through two inverters | 0.84 in the pulse, 0.65 for every other launch |
| set-reset select latch written by NMOS stacks | 0.62 to 1.33 for every launch |
| selects and units 0 and 15 on their own pulse from bothb and late | 1.35 at 0.31 ns, because that pulse still closed within 25 ps of en |
| selects and units 0 and 15 open while the selected phases overlap (`late1`) | 0.97 at 0.09 ns, 0.74 for every other launch |

Every latch with more stages or more load on the held node delays the select at every launch, and the newly weighted unit then sits on a ramp that falls after the other one (0.65 to 0.68 steps even for a launch far from the pulse). A select pulse that closes well before en was not possible either. At slow_cold each gate takes 50 to 60 ps, so a pulse that closes 100 ps earlier is too short to flip sb before the keeper returns. Opening the selects while the phases overlap removes the late write for steps into a lower quadrant, but the ramp of the new phase then starts its fall before it has returned, and the first period lands 0.74 steps beyond the line at every launch.

## The other direction

The extended bench also fails on the slice of 477d965 at slow, in the step 15 to 16 (1.09 steps at a launch of 0.06 ns). On one-step runs of that slice at slow, 15 to 16 launched 0.03 to 0.10 ns into the period lands 1.04 to 1.09 steps beyond the line, so the window is about 80 ps wide, and the eight-launch bench never sampled it. Here w15 moves unit 15 off input A while sel_a moves A from ph0 to ph180. We did not look at the waveforms. We think the PMOS side of the bare weight latch, which shuts on enb up to 100 ps before en falls, leaves a high written late in the pulse near 1 V, so unit 15 stays on A while the select latch, which shuts on en and enl, still switches A to ph180. Keeping that write open until after en (below) removed the window.

## Fix

The hazard needs two things at once: a select that switches late, and a unit that mixes that input while it does. Only units 0 and 15 change input at a quadrant boundary, so we changed their latches and left the selects alone (`pi_latch_join_a` for unit 15, `pi_latch_join_b` for unit 0). Each writes through two series stacks instead of a transmission gate. The stack that moves the unit onto an input is open only while `early` is high. `early` is a NOR of enb and an inverted copy of `late`, so it opens with en and shuts 85 ps before it at slow_cold (55 ps at fast). The stack that moves the unit off an input is open while `leave` is high, which is en delayed by two minimum inverters, so it shuts 85 ps after en at slow_cold (45 ps at fast), after the select latches. A select written late in the pulse then never switches under a unit that mixes it. Going into a lower quadrant, the unit joins one period later, and going into an upper one it has already left. The select therefore takes effect no later than the weight that depends on it, in both directions.

A first version left the stack that moves a unit off its input on en and enb as before. It closed the window of 16 to 15 at slow_cold (0.99 steps on the extended bench), but 15 to 16 at slow still landed 1.02 to 1.09 steps out for launches from 0 to 0.11 ns, and the bench failed there with 1.09.

On one-step runs at slow_cold (schematic), 16 to 15 launched every 25 ps from 0.15 to 0.40 ns now lands at most 0.07 steps beyond the line, except 0.46 at 0.20 ns, where the launch meets the opening of the pulse. At slow, 15 to 16 launched every 10 ps from 0 to 0.15 ns stays at or below 0.03 steps (1.09 before). The bench figures are in the block document.
