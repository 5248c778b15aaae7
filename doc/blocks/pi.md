# Phase interpolator and clock buffer

Each of the four sampling clocks comes from one `pi_slice` and one `clkbuf`. The slice picks two neighbouring bench phases, slows both into ramps, mixes them in 16 weighted units and squares the result up again. The buffer then drives the slicers, the demultiplexer and the divider of its phase. Every figure below comes from schematic-level ngspice runs with junction areas and estimated wire loads, not from a layout.

## Design

### Phase select and ramps

Input A is ph0 or ph180 and input B is ph90 or ph270. Each is picked by two transmission gates (0.84 µm NMOS, 1.68 µm PMOS). The selection controls are one-hot pairs, so the gate of ph0's PMOS is simply a180, and so on. This saves four inverters, but it means that exactly one of a0 and a180 (and of b90 and b270) must be high at all times, reset included. With both low the select node floats, and with both high two bench phases are shorted through the gates.

The selected phase drives a NAND (10 µm PMOS in parallel, two 2.5 µm NMOS in series, second input `pdb`), and the NAND drives a 2.5 kΩ res_high_po (0.69 × 4.2 µm) into the ramp node. The ramp node has no capacitor of its own. Its load is the 32 unit input gates plus a 5 fF wire estimate. The falling ramp, which sets the rising output edge, takes 330 ps from 90 to 10% of its swing at typical and stays between 280 and 330 ps at the other corners. The ramp is an RC on purpose. A first cut that set the ramp with a weak driver's current collapsed at the slow corner (`doc/failures/pi-current-ramp.md`), because transistor current spreads by more than 2:1 over the corners while res_high_po and gate capacitance move by about 20%.

### Weighted units

Each of the 16 units holds two tri-state inverters onto the mix node, one on ramp A and one on ramp B. When w_i is low the A leg is enabled, when it is high the B leg is. The enable devices sit next to the mix node and are as wide as the input devices, so the input device sets the current. Unit i makes its own w_i complement with a minimum inverter.

The units are not equal. Their PMOS is 2.2 µm and their NMOS 0.42 µm, times a scale that is 1.86 at both ends of the thermometer and falls to 1.0 in the middle:

| Unit | 0, 15 | 1, 14 | 2, 13 | 3, 12 | 4, 11 | 5, 10 | 6, 9 | 7, 8 |
|---|---|---|---|---|---|---|---|---|
| Scale | 1.86 | 1.54 | 1.33 | 1.20 | 1.09 | 1.03 | 1.01 | 1.00 |

With equal units the phase followed an S, about 20 ps per code in the middle of a quadrant and 8 to 11 ps at its ends (`doc/failures/pi-unit-compression.md`). The wide end units cancel that. The P-heavy ratio keeps the curve symmetric about the middle of the quadrant, which matters because odd quadrants walk the thermometer from the other end. For example, code 17 (q = 1, f = 1) has 15 units on B, so unit 15 is the one on A, while code 1 has unit 0 on B. Both steps use a unit of scale 1.86, so the profile only works if unit i equals unit 15 - i.

### Restore, buffer and power-down

The mix node (with a 5 fF wire estimate) feeds two inverters: 2.5/0.6 µm with its threshold raised to centre the duty cycle, then 10/3 µm to drive the 45 fF input of `clkbuf`. `clkbuf` is two inverters, 18/6 µm and 50/16 µm, which put 47 ps edges on 125 fF at typical.

With `pd` high, `pdb` forces both NAND outputs high, so the ramps sit at vdd, every unit pulls the mix node low, and `out` is held low. No node then carries a static current, and the slice and buffer draw under 0.4 µW with the bench phases still running.

The slice has 182 MOSFETs and two resistors, and the buffer has 4 MOSFETs.

## Ports

| Subcircuit | Port | Direction | Meaning |
|---|---|---|---|
| pi_slice | ph0, ph90, ph180, ph270 | in | bench phases, 1 GHz |
| pi_slice | a0, a180 | in | input A is ph0 or ph180, one-hot, exactly one high |
| pi_slice | b90, b270 | in | input B is ph90 or ph270, one-hot, exactly one high |
| pi_slice | w0 ... w15 | in | unit i mixes B when w_i is high, thermometer from w0 |
| pi_slice | pd | in | high holds `out` low and stops the supply current |
| pi_slice | out | out | interpolated clock, to `clkbuf.in` |
| pi_slice | vdd, vss | supply | |
| clkbuf | in | in | from `pi_slice.out` |
| clkbuf | out | out | to three slicer clocks, the demultiplexer and the divider |
| clkbuf | vdd, vss | supply | |

The code map is the project's one: for code c, q = c div 16 and f = c mod 16, A is ph0 when q is 0 or 3 and ph180 otherwise, B is ph90 when q is 0 or 1 and ph270 otherwise, and the number of units on B is f for even q and 16 - f for odd q. The output then moves by 15.625 ps per code.

## Results

`benches/pi.sp` runs one slice and its buffer with a 125 fF load, for every code in turn (2.7 ns to settle, then one period measured). The delay is taken from the ck0 bench source crossing vdd/2 to the buffer output crossing vdd/2, both rising. INL uses a fixed gain of 15.625 ps per code, which is the endpoint gain over the full circle since code 64 is code 0 one period later, and a least-squares offset. DNL covers all 64 steps, 63 to 0 included. Each phase carries 74 fF: 34 fF for the other three slices on average (a slice loads a phase with 21 fF when it selects it and 1.5 fF when not) and 40 fF of wire. In the lane every phase is selected by exactly two of the four slices, so its load does not change with the code.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Delay at code 0, ps (`pi_delay_ps_00`) | 562 | 699 | 711 | 441 |
| Mean step, ps (`pi_step_ps`) | 15.63 | 15.67 | 15.65 | 15.65 |
| INL, steps (`pi_inl_steps`) | 0.19 | 0.22 | 0.68 | 0.65 |
| DNL, steps (`pi_dnl_steps`) | 0.09 | 0.20 | 0.32 | 0.26 |
| Duty cycle, worst % from 50 (`pi_duty_pct`) | 1.5 | 4.8 | 7.0 | 0.9 |
| Slice and buffer at code 8, µW (`pi_power_uw`) | 2238 | 1983 | 1788 | 2764 |
| Buffer edge, 10 to 90%, ps (`clkbuf_edge_ps`) | 47 | 59 | 56 | 38 |
| Falling ramp, 90 to 10% of swing, ps (`pi_ramp_ps`) | 331 | 305 | 281 | 319 |
| Power-down, µW (`pi_pd_power_uw`) | 0.08 | 0.32 | 0.05 | 0.07 |

The buffer alone takes about 0.9 mW of the 2.24 mW at typical (from a separate deck with the slice's output stage as its driver), so four slices and four buffers come to about 5.3 mW and 3.6 mW against the budgets of 6 and 5 mW. The bench takes 74 to 103 CPU-seconds a corner with one thread.

At typical every step lies between 14.7 and 17.1 ps. At the other corners the fixed unit profile no longer matches the mixer exactly. At fast the first half of each quadrant steps by up to 19.6 ps and the second half by as little as 12.2 ps, and slow_cold shows the mirror image (12.4 ps early, 20.6 ps late in the quadrant). The step across a quadrant boundary is 12.5 to 16.0 ps at every corner. All four corners stay inside ±1 step of INL and ±0.5 step of DNL.

### Code steps

`benches/pi_step.sp` walks the code from 0 up through 63 to 0 and back down to 0, one code every 1.15 ns, so the moment of change drifts across the clock period. It runs twice: selection controls 200 ps before the weights, then weights 200 ps before the selection (50 ps edges on every control).

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Shortest high pulse, ps (`pi_step_min_high_ps`) | 454 | 475 | 385 | 463 |
| Shortest low pulse, ps (`pi_step_min_low_ps`) | 455 | 398 | 497 | 469 |
| Largest period-to-period move of the rising edge, steps (`pi_step_max_jump_steps`) | 3.05 | 2.97 | 3.57 | 2.54 |

No runt pulse appeared at any corner. The shortest pulses are the duty-cycle error plus the few steps that a code change can add, not glitches. One ordering does misplace an edge. With the selection first, the largest move is 1.3 to 1.7 steps, barely more than the one step that a code change should give. With the weights first, one period at the 32 to 31 boundary on the way down lands about 2 steps late and the next one catches up, so the edge moves by 3 to 3.6 steps. The cause is that, for 200 ps, one unit is on a phase input that has not yet been switched, and that input is 180° away from the right one.

The rule that avoids this is that a phase input may change only while it carries no weight. Going into a code with 0 or 16 units on B (codes 0, 16, 32, 48), the weights must move first. Coming out of one, the selection must move first. If the logic updates both on the same clock edge, only the skew between the two control paths is left, and that should stay well below 200 ps. The code-step bench takes about 115 CPU-seconds a corner. It is a characterisation bench and is not meant for signoff.

## Not run

- Mismatch. The A and B paths (resistor, NAND, units) must match for the quadrant boundaries to land 250 ps apart, and no Monte Carlo run was made.
- The four slices together. Each bench has one slice and lumps the other three into a capacitance per phase.
- Supply noise and jitter, and the settling of the slice after `pd` is released.
- INL of the falling edge. Only the rising edge, which the slicers sample on, is measured, and the falling edge enters only through the duty cycle.
- Layout and extraction. All wire loads are estimates.
- The code-step bench only uses one hold time (1.15 ns) and one skew (200 ps) in each direction.

## Known weaknesses

- The unit profile is fixed at typical, so INL at slow_cold and fast is 0.65 to 0.7 step, about a third of the way from the ±1 limit.
- The duty cycle moves with temperature, to 43% at slow_cold (pulses of 385 ps high in the code-step run).
- The buffer edge is 56 to 59 ps at the two slow corners, over the 50 ps target. Larger output devices would cost power that the budget still has.
- The selection pairs must never both be low or both high, and the code must be updated with the ordering above.
