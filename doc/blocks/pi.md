# Phase interpolator and clock buffer

Each of the four sampling clocks comes from one `pi_slice` and one `clkbuf`. The slice picks two neighbouring bench phases, slows both into ramps, mixes them in 16 weighted units and squares the result up again. Its select and weight controls pass small latches that are opened once a period by a pulse made from the two selected phases, so a code step takes effect between two mixing edges. The buffer then drives the slicers and the divider of its phase. Every figure below comes from schematic-level ngspice runs with junction areas and estimated wire loads, not from a layout.

## Design

### Phase select and ramps

Input A is ph0 or ph180 and input B is ph90 or ph270, each chosen by one control bit (`sel_a`, `sel_b`) whose complement is made inside the slice. Any mix of old and new bits is therefore a valid selection. Each phase passes a transmission gate (0.84 µm NMOS, 1.68 µm PMOS).

The selected phase drives a NAND (10 µm PMOS in parallel, two 2.5 µm NMOS in series, second input `pdb`), and the NAND drives a 2.5 kΩ res_high_po (0.69 × 4.2 µm) into the ramp node. The ramp node has no capacitor of its own. Its load is the 32 unit input gates plus a 5 fF wire estimate. The falling ramp, which sets the rising output edge, takes about 320 ps from 90 to 10% of its swing at typical. The ramp is an RC on purpose, because transistor current spreads by more than 2:1 over the corners while res_high_po and gate capacitance move by about 20% (`doc/failures/pi-current-ramp.md`).

### Weighted units

Each of the 16 units holds two tri-state inverters onto the mix node, one on ramp A and one on ramp B. When w_i is low the A leg is enabled, when it is high the B leg is. The enable devices sit next to the mix node and are as wide as the input devices, so the input device sets the current.

The units are not equal. Their PMOS is 2.2 µm and their NMOS 0.42 µm, times a scale that is 1.86 at both ends of the thermometer and falls to 1.0 in the middle:

| Unit | 0, 15 | 1, 14 | 2, 13 | 3, 12 | 4, 11 | 5, 10 | 6, 9 | 7, 8 |
|---|---|---|---|---|---|---|---|---|
| Scale | 1.86 | 1.54 | 1.33 | 1.20 | 1.09 | 1.03 | 1.01 | 1.00 |

With equal units the phase followed an S, about 20 ps per code in the middle of a quadrant and 8 to 11 ps at its ends (`doc/failures/pi-unit-compression.md`). The wide end units cancel that. Unit i must equal unit 15 - i, because odd quadrants walk the thermometer from the other end. For example, code 17 (q = 1, f = 1) has 15 units on B, so unit 15 is the one on A, while code 1 has unit 0 on B.

### Control latches

Both selected phases are high from the later one's rising edge to the earlier one's falling edge. A three-input NAND (`bothb`) marks that overlap, and when it ends a three-stage delay and a NAND make a pulse of about 100 ps (`en`, half to half, at typical) that opens all 18 control latches. The NAND is built as two mirrored series stacks so that select_a and select_b see the same load. The pulse starts after the rising output edge of every code in the quadrant is complete. In power-down the latches stay open, so no held node floats.

The 16 weight latches are bare transmission gates into an inverter and are rewritten every period. The two select latches also have a weak long-channel keeper, because a held select near mid-rail would turn on both pass gates, the selected phase would never swing and no pulse would follow (`doc/failures/pi-latch-deadlock.md`). The keeper is switched off while the latch is open. With the keeper always on, a select could not be written high at typical, and at slow_cold the pulse did not form at all (`doc/failures/pi-select-latch-write.md`).

The latch window is not clear of the falling mix transition at the low codes of each quadrant. With the slice before these changes, at code 0 at typical, `en` fell through vdd/2 at 915 ps after the ck0 source edge, while the mix node started to fall (90% of vdd) at about 930 ps. On the trial deck below, with a stronger `en` inverter that was later dropped, the latch was open from 807 to 995 ps (10% points) and the mix node passed 90% and 60% of vdd at 905 and 975 ps. A weight that changes in that window moves the falling output edge of that one period. The rising edge, on which the slicers sample, was complete at least 50 ps before the latch opened at every code at typical.

### Restore, buffer and power-down

The mix node (with a 5 fF wire estimate) feeds two inverters: 2.5/0.6 µm with its threshold raised to centre the duty cycle, then 10/3 µm to drive the 45 fF input of `clkbuf`. `clkbuf` is two inverters, 18/6 µm and 50/16 µm.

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

`benches/pi.sp` runs one slice and its buffer with a 125 fF load, for every code in turn with the controls as DC levels (2.7 ns to settle, then one period measured). The delay is taken from the ck0 bench source crossing vdd/2 to the buffer output crossing vdd/2, both rising. INL uses a fixed gain of 15.625 ps per code and a least-squares offset, and DNL covers all 64 steps, 63 to 0 included. Each phase carries 74 fF for the other three slices and wire. All figures are from the slice as committed (schematic).

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Delay at code 0, ps (`pi_delay_ps_00`) | 588.9 | 736.7 | 746.1 | 460.8 |
| Mean step, ps (`pi_step_ps`) | 15.67 | 15.74 | 15.72 | 15.69 |
| INL, steps (`pi_inl_steps`) | 0.20 | 0.48 | 0.80 | 0.67 |
| DNL, steps (`pi_dnl_steps`) | 0.18 | 0.57 | 0.44 | 0.27 |
| Duty cycle, worst % from 50 (`pi_duty_pct`) | 2.0 | 5.2 | 8.6 | 1.4 |
| Slice and buffer at code 8, µW (`pi_power_uw`) | 2641 | 2326 | 2110 | 3165 |
| Buffer edge, 10 to 90%, ps (`clkbuf_edge_ps`) | 47.3 | 58.6 | 55.8 | 37.9 |
| Falling ramp, 90 to 10% of swing, ps (`pi_ramp_ps`) | 322 | 289 | 276 | 317 |
| Power-down, µW (`pi_pd_power_uw`) | 0.42 | 0.70 | 0.31 | 0.59 |

The DNL at slow (0.57 steps) is over the ±0.5 limit. At slow the step into the first code of each quadrant (15 to 16, 31 to 32, 47 to 48) is only 6.7 to 7.8 ps, because the last code of the quadrant arrives late. At slow_cold the same steps are 8.7 to 9.2 ps and at typical 12.8 ps. The last code of a quadrant has 15 units on the later phase, and its rising edge ends closest to the opening of the latch. The mechanism has not been confirmed. Within a quadrant the fixed unit profile leaves an S at the outer corners (12.7 to 21.2 ps steps at slow_cold, 12.5 to 19.8 ps at fast), which sets the INL there.

The bench took 260, 235, 220 and 293 CPU-seconds at typical, slow, slow_cold and fast with one thread, on a loaded machine.

Four slices and four buffers on their real loads draw 6.92 and 3.14 mW at typical (trial deck below, averaged over all codes, slice sizing before the final change), against the architecture's budgets of about 6 and 5 mW. The slices are over their budget by about 15%.

### Real load

In rx_top, ck0b and ck180b each drive three slicers (about 21.5 fF of clock input each), the divider and 50 fF of wire, and ck90b and ck270b one slicer each plus the divider and wire. A trial deck held all four slices and buffers with these loads (the eight slicers on a static +1 level, the divider and the eight demultiplexers) and walked the code through the latches. At typical, with the slice before the latch changes, ck0b crossed at 581.0, 598.1, 614.6, 630.8 and 647.0 ps after the ck0 source edge at codes 0 to 4. The lumped bench gave 580.9, 597.9, 614.5, 630.7 and 647.0 ps, so the lumped load stands in for the real one to within 0.2 ps. The demultiplexers moved ck0b by less than 0.01 ps. ck90b, with one slicer, arrives 2 to 3 ps earlier than ck0b would at the same code. The trial deck took about 150 CPU-seconds of netlist expansion and 10 to 14 CPU-seconds a nanosecond of transient, because every kit device brings its own copy of the binned models. A version that walks 32 codes in one run, one a nanosecond, and reads codes 32 to 63 from ck180b (same load as ck0b) costs about 8 CPU-minutes a corner, far over the 3 CPU-minutes that the sign-off can give this bench. With one launch time per half of the walk it also lost clean latch pulses at one code at typical and seven at slow_cold, so it is not in the tree, and `benches/pi.sp` keeps the lumped load.

### Code steps

`benches/pi_step.sp` steps the code across the boundaries 7/8, 15/16, 31/32, 47/48 and 63/0 in both directions, eight times each, with the launch moved by 125 ps against the clock each time (3.125 ns a step, 50 ps control edges through 1 kΩ). Every rising edge between a launch and the next one must lie between the old and new phase, and every judged step must move the phase by one step. With the slice as committed, five steps failed the second rule at typical: 31 to 32 and 47 to 48 at two launch times each and 63 to 0 at one, where the phase moved by 3.6 to 5.5 ps instead of about 13 (the static step there is 12.8 ps). The other three launch times of the same steps were clean. The bench therefore exits non-zero and prints no `pi_step_excess_steps`. It takes about 355 CPU-seconds at typical. It was not run at the other corners.

## Not run

- The four-slice deck at any corner other than typical. It is not in the tree (see above).
- `benches/pi_step.sp` at slow, slow_cold and fast.
- Mismatch, supply noise, jitter and the settling of the slice after `pd` is released.
- INL of the falling edge. It enters only through the duty cycle.
- Layout and extraction. All wire loads are estimates.

## Known weaknesses

- DNL at slow is 0.57 steps, over the ±0.5 limit, at the quadrant boundaries.
- Some code steps across quadrant boundaries do not settle to the static phase at typical (see above). The cause has not been found.
- The latch window overlaps the falling mix transition, so a code step can move one falling edge.
- The unit profile is fixed at typical, so INL at slow_cold and fast is 0.67 to 0.80 step.
- The duty cycle moves with temperature, to 8.6% from 50 at slow_cold.
- The buffer edge is 56 to 59 ps at the two slow corners, over the 50 ps target. Larger output devices would cost power.
- The slices draw about 15% more than their power budget.
