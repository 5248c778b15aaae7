# Phase interpolator and clock buffer

Each of the four sampling clocks comes from one `pi_slice` and one `clkbuf`. The slice picks two neighbouring bench phases, slows both into ramps, mixes them in 16 weighted units and squares the result up again. Its select and weight controls pass small latches that are opened once a period by a pulse made from the two selected phases, so a code step takes effect between two mixing edges. The buffer then drives the slicers and the divider of its phase. Every figure below comes from schematic-level ngspice runs with junction areas and estimated wire loads, not from a layout.

## Design

### Phase select and ramps

Input A is ph0 or ph180 and input B is ph90 or ph270, each chosen by one control bit (`sel_a`, `sel_b`) whose complement is made inside the slice. Any mix of old and new bits is therefore a valid selection. Each phase passes a transmission gate (0.84 µm NMOS, 1.68 µm PMOS).

The selected phase drives a NAND (5 µm PMOS in parallel with the power-down pull-up, two 2.5 µm NMOS in series, second input `pdb`), and the NAND drives a 2.5 kΩ res_high_po (0.69 × 4.2 µm) into the ramp node. The ramp node has no capacitor of its own. Its load is the 32 unit input gates plus a 5 fF wire estimate. The falling ramp, which sets the rising output edge, takes 284 to 336 ps from 90 to 10% of its swing over the four corners. The ramp is an RC on purpose, because transistor current spreads by more than 2:1 over the corners while res_high_po and gate capacitance move by about 20% (`doc/failures/pi-current-ramp.md`).

The pull-up of the NAND is kept weak. In the last codes of a quadrant one unit still mixes the earlier ramp, and that ramp turns back up 250 ps after the later phase rises, while the mix node is still charging. A fast return made that unit pull the mix node down and cut the last step of every quadrant to half a step at slow (`doc/failures/pi-quadrant-boundary-steps.md`). The cost is a slower rising ramp, which delays the falling output edge and stretches the settling after power-down (see Results).

### Weighted units

Each of the 16 units holds two tri-state inverters onto the mix node, one on ramp A and one on ramp B. When w_i is low the A leg is enabled, when it is high the B leg is. The enable devices sit next to the mix node and are as wide as the input devices, so the input device sets the current.

The units are not equal. Their PMOS is 2.2 µm and their NMOS 0.42 µm, times a scale that is largest near both ends of the thermometer:

| Unit | 0, 15 | 1, 14 | 2, 13 | 3, 12 | 4, 11 | 5, 10 | 6, 9 | 7, 8 |
|---|---|---|---|---|---|---|---|---|
| Scale | 1.5 | 1.54 | 1.33 | 1.20 | 1.09 | 1.03 | 1.01 | 1.00 |

With equal units the phase followed an S, about 20 ps per code in the middle of a quadrant and 8 to 11 ps at its ends (`doc/failures/pi-unit-compression.md`). The wide units cancel most of it. Unit i must equal unit 15 - i, because odd quadrants walk the thermometer from the other end. For example, code 17 (q = 1, f = 1) has 15 units on B, so unit 15 is the one on A, while code 1 has unit 0 on B.

The end units are held at 1.5, below the 1.86 that flattened the curve at typical, because the first step of each quadrant must not be longer than one step. Before the end units had their own latches (see Control latches), a launch that met the latch pulse at a quadrant boundary could leave the weights new and the select old for one period. For 48 to 47 that is code 49, one step beyond the old code, so that period landed beyond the line by exactly the length of the step 48 to 49. The end units stay at 1.5 for now, and the profile was not retuned after that change.

### Control latches

Both selected phases are high from the later one's rising edge to the earlier one's falling edge. A three-input NAND (`bothb`) marks that overlap, and when it ends a three-stage delay and a NAND make a pulse that opens all 18 control latches. The pulse opens 0.27 ns after the earlier phase falls at typical (0.21 ns at fast, 0.35 ns at the slow corners) and is 0.13 to 0.2 ns wide. In power-down the latches stay open, so no held node floats.

The NAND does not sit on the select nodes themselves. Each select node drives a small NAND (second input `pdb`) and an inverter, and the overlap NAND reads those copies (`sense_a`, `sense_b`). Its series stack conducts only while the other phase is high, so wired straight to the select nodes it loaded the rising edge of the later phase and never the earlier one. That slowed the later ramp by 2 to 3 ps. At a quadrant boundary the later phase moves to the input that carries no weight, so the whole lag came off the last step of every quadrant, which fell to 7.0 ps at fast_hot_low (`doc/failures/pi-overlap-gate-load.md`). The copies put one small load on the select node that switches alike on every edge. They cost about 0.1 ns of pulse delay and about 115 µW a slice.

The weight latches of units 1 to 14 are bare transmission gates into an inverter, and every weight latch is rewritten every period. A weight left at mid-rail by a launch in the pulse mixes a fraction of a unit for one period, which lies between the old and the new code.

Units 0 and 15 are the only ones that change input at a quadrant boundary, and their latches (`pi_latch_join_a`, `pi_latch_join_b`) are not symmetric. Each is written by two series stacks instead of a transmission gate. The stack that puts the unit on an input is open only while `early` is high, and `early` (a NOR of enb and an inverted copy of `late`) opens with en and shuts 85 ps before it at slow_cold (55 ps at fast). The stack that takes the unit off an input is open while `leave` is high, which is en delayed by two minimum inverters, so it shuts 85 ps after en at slow_cold (45 ps at fast), after the select latches. A launch late in the pulse can still write a select only part of the way, or completely but too late for its ramp to fall in time. Going into a lower quadrant, the end unit then joins that input one period later, when the select has settled, and the period in between shows the old code. Going into an upper quadrant, the unit has left the input before its select can change. For example, 16 to 15 launched 0.325 ns into the period at slow_cold now leaves unit 15 on B for one more period, while on the slice of 477d965 the same launch put the unit on a ramp A that never fell (`doc/failures/pi-launch-window.md`).

The two select latches also carry clocked feedback of minimum length, because a held select near mid-rail turns on both pass gates, the selected phase hardly swings and no pulse follows (`doc/failures/pi-latch-deadlock.md`). The feedback is off while the latch is open. The PMOS pass device and the NMOS side of the feedback both switch on a local inverter of en (`enl`), not on enb, because enb rises up to 100 ps before en falls at slow_cold. A high write carried by the NMOS pass device alone stops near 1 V, close to the trip point of the held node, where the feedback hardly regenerates. The inverters after the held node (2.52/1.26 µm, the same for sb and sl) must flip inside the pulse, and they must be equal, because their outputs drive the pass gates of ph0 and ph180 (or ph90 and ph270) and any difference in their bounce moves one phase against the other (`doc/failures/pi-select-feedback.md`).

The latch window is not clear of the falling mix transition at the low codes of each quadrant, so a weight that changes in the pulse moves the falling output edge of that one period. The rising output edge of a code that is committed at the mix node before the pulse opens is not affected. The next rising edge carries up to 0.23 ps of the previous code at typical, which is why the delay bench measures the second edge after a write.

### Restore, buffer and power-down

The mix node (with a 5 fF wire estimate) feeds two inverters: 7/0.6 µm with its threshold raised to centre the duty cycle against the slow ramp return, then 10/3 µm to drive the 45 fF input of `clkbuf`. `clkbuf` is two inverters, 18/6 µm and 50/16 µm.

With `pd` high, `pdb` forces both NAND outputs high, so the ramps sit at vdd, every unit pulls the mix node low, and `out` is held low. No node then carries a static current.

## Ports

| Subcircuit | Port | Direction | Meaning |
|---|---|---|---|
| pi_slice | ph0, ph90, ph180, ph270 | in | bench phases, 1 GHz |
| pi_slice | sel_a | in | input A: low ph0, high ph180 |
| pi_slice | sel_b | in | input B: low ph90, high ph270 |
| pi_slice | w0 ... w15 | in | unit i mixes B when w_i is high, thermometer from w0 |
| pi_slice | pd | in | high holds `out` low, stops the supply current and opens the latches |
| pi_slice | out | out | interpolated clock, to `clkbuf.in` |
| pi_slice | vdd, vss | supply | |
| clkbuf | in | in | from `pi_slice.out` |
| clkbuf | out | out | to the slicer clocks and the divider |
| clkbuf | vdd, vss | supply | |

For code c, q = c div 16 and f = c mod 16. `sel_a` is high in quadrants 1 and 2, `sel_b` in quadrants 2 and 3, and the number of units on B is f for even q and 16 - f for odd q. A quadrant change therefore switches only the input that carries no weight. The output moves by 15.625 ps per code, later for a higher code.

## Results

`benches/pi.sp` runs one slice and its buffer with a 125 fF load. Each phase carries 74 fF for the other three slices and wire. The bench starts from an operating point with `pd` high, so every latch holds its code, and releases `pd` after 20 ps. One transient a quadrant then walks the 16 codes through the latches, 2 ns each, with the controls launched 0.4 to 0.55 ns before the latch pulse. The first code of a quadrant is measured after 3 ns and every other code on its second rising edge after the write. The delay is taken from the ck0 bench source crossing vdd/2 to the buffer output crossing vdd/2, both rising. INL uses a fixed gain of 15.625 ps per code and a least-squares offset, and DNL covers all 64 steps, 63 to 0 included. The power, duty cycle and buffer edge come from the period that ends on the measured edge. Quadrants 2 and 3 take the complements of the phases of quadrants 0 and 1 through the same devices, so they repeat them half a period later. The bench runs only their first four codes, fails if any of these lies more than 0.5 ps from its mirror (`pi_mirror_error_ps`), and takes the other 24 codes from quadrants 0 and 1. At typical the mirror error was 0.077 ps, every phase within 0.07 ps of a full 64-code run, INL 0.264 against 0.263 steps and DNL 0.187 against 0.186, for 188 instead of 259 CPU-seconds (`benches/run.sh benches/pi.sp typical` on 40fa3ea and on the bench that runs every code, schematic). The figures in the table below come from the full bench.

All figures are from `benches/pi.sp` on the slice of 73bd159 with `benches/run.sh` (schematic):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Delay at code 0, ps (`pi_delay_ps_00`) | 552.0 | 681.6 | 698.3 | 433.8 |
| Mean step, ps (`pi_step_ps`) | 15.67 | 15.66 | 15.63 | 15.70 |
| INL, steps (`pi_inl_steps`) | 0.26 | 0.33 | 0.58 | 0.76 |
| DNL, steps (`pi_dnl_steps`) | 0.19 | 0.15 | 0.30 | 0.30 |
| First step of a quadrant, ps | 13.7 to 14.2 | 14.0 to 14.7 | 13.2 to 13.5 | 13.1 |
| Last step of a quadrant, ps | 12.7 to 12.8 | 13.2 to 13.3 | 15.2 | 11.0 to 11.1 |
| Duty cycle, worst % from 50 (`pi_duty_pct`) | 1.7 | 6.4 | 7.1 | 1.4 |
| Slice and buffer at code 8, µW (`pi_power_uw`) | 2783 | 2448 | 2235 | 3269 |
| Buffer edge, 10 to 90%, ps (`clkbuf_edge_ps`) | 47.3 | 58.6 | 55.8 | 37.8 |
| Falling ramp, 90 to 10% of swing, ps (`pi_ramp_ps`) | 339 | 341 | 288 | 320 |
| Power-down, µW (`pi_pd_power_uw`) | 0.15 | 0.77 | 0.11 | 0.10 |
| CPU-seconds, one thread | 160 | 134 | 167 | 151 |

The CPU times were taken with four of these runs and other work sharing the machine, and the same bench took 89 to 100 CPU-seconds on the slice of 477d965 on a quieter one, so they overstate the cost. On the slice of 477d965 the bench gave a duty cycle 1.1, 6.4, 5.8 and 1.4% from 50 and 2707, 2377, 2170 and 3186 µW at these four corners, with the same INL and DNL to within 0.01 steps. The end-unit latches and their two windows cost about 65 to 85 µW a slice, and they moved the worst duty cycle, which the bench takes from the period after each write, by up to 1.3 points. We have not looked at which code sets it.

The INL is set by the S that the unit profile leaves at the outer corners, with steps of up to 20.3 ps at slow_cold (14 to 15) and at fast (5 to 6). The DNL comes from the last step of each quadrant at typical and fast and from those long steps at slow_cold. The slice of d1dd064, before the overlap-gate, select-latch and restore changes, gave INL 0.34, 0.40, 0.71 and 0.83 steps, DNL 0.34, 0.32, 0.30 and 0.43 steps, a duty cycle 2.7, 8.3, 4.2 and 1.1% from 50, and 2567, 2255, 2055 and 3042 µW at these four corners on the same bench.

The clock is high for 49 to 51% of the period at typical, 52 to 56% at slow and 44 to 46% at slow_cold. The high time grows with temperature by about 11 points between slow_cold and slow, and the first restore PMOS (7 µm) only sets where that spread sits (`doc/failures/pi-duty-cycle.md`).

The buffer edge is 56 to 59 ps at the two slow corners, over the 50 ps that the architecture's supply paragraph assumes. We left `clkbuf` as it is. On a cut-down copy of the delay bench at slow (code 8), a predriver of 24/8 µm gave 55.1 ps for 47 µW more a slice, an output stage of 60/19 µm gave 56.6 ps for 72 µW, and both of 30/10 and 64/20 µm gave 49.4 ps for 189 µW, about 8% of the slice and buffer. A larger buffer also loads the slice's last inverter, whose rising edge into the buffer is already 92 ps at slow.

After power-down the slice takes several nanoseconds to settle to a few tenths of a picosecond, longer at slow than at typical. The bench as it stood at 19da234 (64 operating points, 3.85 ns each, the edge after 2.7 ns) settled within 0.2 ps on the earlier slice, but on this one it read the low codes of quadrant 0 up to 0.36 ps late at typical, and those and codes 57 to 63 up to 1.04 ps late at slow_cold and 3.3 ps at slow. We think the weak ramp pull-up is the cause, because it leaves part of each ramp's start in the next period, but this has not been isolated. The same bench with 10.85 ns a code (the edge after 9.7 ns) agrees with the present one within 0.010 ps at typical and 0.020 ps at slow_cold at every code, and in INL and DNL within 0.001 steps. Its supply power at code 8 is 0.2% and 1.7% higher. A 27-code version of it, every boundary code among them, agrees within 0.012 ps at slow. The long run costs 580 and 553 CPU-seconds at typical and slow_cold, and the old bench 280 to 323 CPU-seconds a corner on this slice.

Four slices and four buffers on their real loads drew 6.92 and 3.14 mW at typical on an earlier slice (trial deck below, averaged over all codes), against the architecture's budgets of about 6 and 5 mW. The present slice draws about 135 µW more at code 8 at typical than that one did (215 µW more than the slice of d1dd064), so the four slices come to roughly 7.5 mW, about 25% over their budget, while the buffers stay well inside theirs.

### Real load

In rx_top, ck0b and ck180b each drive three slicers (about 21.5 fF of clock input each), the divider's input inverter and 50 fF of wire, and ck90b and ck270b one slicer each plus the divider and wire. `benches/pi.sp` keeps its lumped 125 fF, and `benches/clock_load.sp` gives the difference. It runs three slices at one code with a buffer each, one into the lumped load, one into the data clock's load and one into the edge clock's, and the model adds the differences of their rising edges to each slice's phase (see the model note). At commit f322dea the data clocks came out 1.1 to 2.4 ps and the edge clocks 5.4 to 8.6 ps earlier than under the lumped load over the four corners, the same at codes 0 and 8 within 0.05 ps (schematic). The demultiplexer stages hang on the divider's outputs and moved ck0b by less than 0.01 ps in an earlier trial deck, so the bench leaves them out. That trial deck held all four slices and buffers with their loads and walked the code through the latches, but cost about 8 CPU-minutes a corner, against about 37 CPU-seconds for `benches/clock_load.sp`.

### Code steps

`benches/pi_step.sp` steps the code across the boundaries 7/8, 15/16, 31/32, 47/48 and 63/0 in both directions, eight times each, with the launch moved by 125 ps against the clock each time (3.125 ns a judged step, 50 ps control edges through 1 kΩ). Between the judged pairs the bench jumps up to 16 codes, and those unjudged jumps hold 2 ns longer so that the old code has settled (`doc/failures/pi-step-old-phase.md`). After these eight cycles it jumps from 7 to 16 and steps 16 to 15 and back 13 times, launching 16 to 15 every 5 ps from 0.295 to 0.355 ns into the period and 15 to 16 every 5 ps from 0.045 to 0.105 ns. These are the 60 ps around the end of the latch pulse of codes 16 and 15 at slow_cold, where eight launches a step missed a window on the slice of 477d965 (`doc/failures/pi-launch-window.md`). Every rising edge between a launch and the next one must lie no more than one step beyond the line between the old and new phase, and every judged step must move the phase by one step within half a step. The bench exits non-zero if either rule fails. It prints the worst excess of the fine launches as `pi_step_window_excess_steps` and the worst of all as `pi_step_excess_steps`.

The figures below come from `benches/run.sh` on the slice of 73bd159 (schematic), with the same machine load as above:

| Corner | Result | Worst excess, steps (`pi_step_excess_steps`) | Fine launches, steps (`pi_step_window_excess_steps`) | Where | CPU-seconds |
|---|---|---|---|---|---|
| typical | passes | 0.08 | 0.08 | 16 to 15, launch at 0.320 ns | 570 |
| slow | passes | 0.35 | 0.35 | 16 to 15, launch at 0.315 ns | 565 |
| slow_cold | passes | 0.08 | 0.06 | 63 to 0, launch at 0.875 ns | 576 |
| fast | passes | 0.15 | 0.14 | 48 to 47, launch at 0.250 ns | 590 |

Every judged step moved the phase by one step at all four corners. On the slice of 477d965 the extended bench fails at slow_cold, where 16 to 15 launched 0.325 ns into the period lands 1.35 steps beyond the line, and at slow, where 15 to 16 launched at 0.06 ns lands 1.09 steps out. It passes at typical (0.12 steps, 0.10 among the fine launches) and fast (0.58 and 0.15). Those four runs took 388 CPU-seconds at slow_cold and 495 to 516 at the others, on the same loaded machine. Before the extension the bench took 290 to 315 CPU-seconds a corner.

One-step runs at slow_cold that launch 16 to 15 every 25 ps from 0.15 to 0.40 ns find at most 0.07 steps on this slice, except 0.46 at 0.20 ns, where the launch meets the opening of the pulse. At slow, 15 to 16 launched every 10 ps from 0 to 0.15 ns stays at or below 0.03 steps. The fine launches of the bench cover the end of the pulse at slow_cold only. At typical, the window of the slice of 477d965 sat at 0.225 ns, outside them, and the slice of 73bd159 was not swept there.

The bench was also run once at each crossed corner with `benches/run.sh` on the slice of 73bd159 (schematic). It passes at all seven:

| Crossed corner | Result | Worst excess, steps | Fine launches, steps | Where | CPU-seconds |
|---|---|---|---|---|---|
| fast_cold_rc_high | passes | 0.25 | 0.23 | 48 to 47, launch at 0.000 ns | 594 |
| fast_hot_low | passes | 0.09 | 0.08 | 48 to 47, launch at 0.000 ns | 551 |
| fast_hot_low_rc_high | passes | 0.14 | 0.14 | 16 to 15, launch at 0.305 ns | 513 |
| slow_cold_rc_low | passes | 0.23 | 0.05 | 63 to 0, launch at 0.875 ns | 498 |
| slow_hot_rc_low | passes | 0.26 | 0.26 | 16 to 15, launch at 0.315 ns | 424 |
| typical_rc_high | passes | 0.12 | 0.12 | 16 to 15, launch at 0.310 ns | 428 |
| typical_rc_low | passes | 0.05 | 0.05 | 16 to 15, launch at 0.500 ns | 431 |

## Not run

- The four-slice deck at any corner, and on the present slice at all. It is not in the tree (see above).
- `benches/pi.sp` at the crossed corners.
- Launch-time sweeps finer than the code-step bench's for 31/32, 47/48 and 63/0 on the present slice, and for 15/16 at any corner but slow_cold and slow.
- The CPU time of either bench on an idle machine.
- Mismatch, supply noise and jitter.
- INL of the falling edge. It enters only through the duty cycle.
- Layout and extraction. All wire loads are estimates.

## Known weaknesses

- INL is 0.58 steps at slow_cold and 0.76 at fast, because the unit profile is fixed and the end units stay below the flattest curve.
- The fine launches of the code-step bench sit at the end of the slow_cold latch pulse, which comes earlier at the other corners.
- The code-step bench now costs more than 400 CPU-seconds a corner on a busy machine.
- The duty cycle moves by about 11 points between slow_cold and slow, and is 6.4% from 50 at slow and 7.1% at slow_cold.
- The buffer edge is 56 to 59 ps at the two slow corners, over the 50 ps that the supply paragraph of the architecture assumes. Meeting it costs about 8% of the slice and buffer power.
- The slices draw about 25% more than their power budget.
- The phase settles over several nanoseconds after `pd` is released (a few picoseconds at slow).
