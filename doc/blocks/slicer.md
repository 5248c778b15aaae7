# Slicer

The slicer is a StrongARM comparator with two nfet_01v8_lvt input pairs on the same integration nodes. The eye pair (inp, inn) and the threshold pair (refn, refp) are identical devices on one clocked tail, so q goes high when (inp - inn) - (refp - refn) > 0. While clk is low every internal node is reset to vdd. When clk rises the sum nodes (sum_p, sum_n) discharge, the cross-coupled stage resolves, and the regeneration node on the winning side (regen_p for a positive decision) falls.

The regeneration nodes drive nothing but two equal inverters. Their switching point sits high (about 0.9 V) so a decision gets through early. The losing node dips to about 1.02 V, and its inverter output then moves by less than 0.1 V at every corner. The inverter outputs, set and reset, drive an SR latch made of nfet pull-downs, nfet source-follower pull-ups and a cross-coupled keeper. During reset both set and reset are low and the keeper holds q and qb, so the outputs stay valid for the whole clock period. We tried a NAND latch straight on the regeneration nodes first. Its input load depends on the stored state, which gave several mV of hysteresis (see doc/failures).

Reset devices and two equalizers bring both node pairs back to vdd, and to each other, within the 450 ps of reset. The hysteresis (switching point after a +50 mV decision minus after a -50 mV decision) of the present core is 0.05 to 0.08 mV at typical, slow and fast, which is within a few steps of the 0.016 mV bisection, and -0.39 mV at slow_cold, where the slicer favours its previous decision by 0.39 mV. The first cut gave 0.75 mV at slow_cold.

## Offset trim

The trim is a set of pfet varactors with source and drain on a sum node and the gate on an active-low trim line. A varactor adds about 1.5 fF per um of width while its line is low. The decision forms within about 30 ps of the clock edge, so a capacitor behind a series switch hardly counts there (an nfet switch does not even conduct until the sum node has fallen below about 1.1 V). The varactor channel therefore is the trim capacitance.

Each bit has two lines, trim_pK (low when tK and ts are high) and trim_nK (low when tK is high and ts is low). A line is driven by a pfet from vdd and an nfet whose source is the buffered sign, so the unselected line is held high only weakly. This is enough because that line sits near 1.7 V at the clock edge, which keeps its varactors off while the decision forms. Bits 2 to 4 are single varactors. One LSB is about 0.3 fF, smaller than any device, so bits 0 and 1 switch a pair instead: a wider varactor onto the selected side (1.075 and 1.335 um) and a 0.84 um one onto the other. A third varactor on each side, gated by tK itself, is on while the bit is off and keeps the common-mode load of the pair constant.

The trim code is sign-magnitude. Code +k (ts = 1, magnitude k) puts capacitance on sum_p and raises the switching point by about k LSB. Code -k lowers it. So a slicer that switches at +20 mV needs a code near -20 mV / LSB.

### Code sweep

We swept all 64 codes (-31 to -0, then +0 to +31) at every corner, each switching point found by ten bisection steps in a 24 mV window around a straight-line guess, with the eye and threshold inputs of the testbench. The deck is `benches/slicer.sp` with its control section replaced and is not in the tree. Every corner is monotonic, and -0 and +0 give the same switching point, since a magnitude of zero selects no varactor whatever the sign.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Range, code -31 and +31, mV | -73.9, +74.0 | -68.1, +68.3 | -49.6, +49.7 | -83.5, +83.7 |
| Mean step (LSB), mV | 2.39 | 2.20 | 1.60 | 2.70 |
| Steps within ±40 mV, mV | 2.22 to 2.85 | 1.99 to 2.84 | 1.11 to 1.98 | 2.43 to 3.30 |
| All steps, mV | 1.86 to 2.90 | 1.62 to 2.84 | 1.11 to 1.98 | 2.24 to 3.62 |
| DNL, LSB | -0.22 to +0.21 | -0.27 to +0.29 | -0.31 to +0.23 | -0.17 to +0.34 |
| Step between -0 and +0, mV | 0 | 0 | 0 | 0 |
| Hysteresis, mV | 0.06 | 0.08 | -0.39 | 0.05 |

The steps fall from the middle of the range to its ends, because each varactor that is switched on adds to the sum-node load and weakens the rest. At typical and fast the largest steps sit at the carries into bits 2 and 4. The carry into bit 4 is where the corners differ most (1.3 mV at slow_cold, 3.6 mV at fast), most likely because bits 3 and 4 are 0.3 um long devices and bits 0 to 2 are 0.15 um long, and the two lengths do not track over the corners. The carry into bit 3 follows the same trend. The first sweep of the doubled core had 3.25 mV steps at typical at these carries, which we fixed in bits 0 and 1 (`doc/failures/slicer-trim-carry.md`).

At fast the mean step meets the 3 mV limit but single steps within ±40 mV reach 3.30 mV, so a trimmed slicer can be left up to 1.65 mV from zero there. A trim that is 10% weaker would bring the fast steps under 3 mV but would leave only ±45 mV at slow_cold, because the trim strength spreads 1.7:1 from slow_cold to fast.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | eye nodes, about 17 fF each with clk high |
| refp, refn | in | threshold pair, same devices as the eye pair |
| clk | in | reset while low, evaluate while high, about 21 fF |
| q, qb | out | decision, held for the whole clock period, sized for 13 fF each |
| t0, t1, t2, t3, t4 | in | trim magnitude, binary, t0 is the LSB, and t0 and t1 also gate two varactors each |
| ts | in | trim sign, high puts capacitance on the inp side |
| vdd, vss | supply | 1.8 V |

The cell holds 69 MOSFETs: 15 in the comparator, 12 in the buffers and latch, and 42 in the trim.

## Sizing

The comparator core (tail, both input pairs, cross-coupled pairs, reset devices, equalizers, trim varactors and trim line drivers) is twice the width of the first cut, whose input pairs were 4.5/0.2 um on a 3.5 um tail. The first cut missed two budgets: its raw offset sigma was 16.5 mV against 12 mV, and its decision at slow took 307 ps against 300 ps. Scaling every device of the core by the same factor keeps the current density, and with it the timing of the integration and the trim ratio, while the threshold mismatch of every device falls by the square root of two. The regeneration buffers and the SR latch keep their sizes. They now see stronger regeneration nodes, so the decision gets faster. The cost is the input and clock capacitance, which both double, and about 180 uW more a slicer. The story is in `doc/failures/slicer-offset-sigma.md`.

## Results

All figures are schematic-level simulations of `benches/slicer.sp` (inputs from 350 ohm a side at 1.28 V common mode, 1 GHz clock from 50 ohm with 50 ps edges, 3 fF inverter plus 10 fF on each output).

| Figure | typical | slow | slow_cold | fast | Budget |
|---|---|---|---|---|---|
| slicer_offset_mv | 0.08 | 0.08 | 0.08 | 0.08 | |
| slicer_trim_pos_mv | 74.1 | 68.4 | 49.8 | 83.6 | ≥ 45 (60 at typical) |
| slicer_trim_neg_mv | -74.0 | -68.2 | -49.7 | -83.5 | ≤ -45 (-60 at typical) |
| slicer_trim_lsb_mv | 2.39 | 2.20 | 1.61 | 2.69 | ≤ 3 |
| slicer_threshold_150_mv | 166.7 | 162.5 | 168.0 | 170.7 | |
| slicer_decision_ps | 215 | 285 | 274 | 156 | ≤ 300 at slow |
| slicer_power_uw | 466 | 457 | 413 | 481 | about 250 |
| slicer_clk_cap_ff | 21.5 | 21.6 | 19.9 | 21.6 | |
| slicer_input_cap_ff | 16.8 | 16.5 | 16.6 | 17.0 | |

The first cut gave 8.3 fF of input capacitance at typical (8.2 to 8.5 fF over the corners), 10.8 fF of clock capacitance and 227, 307, 288 and 172 ps of decision time at typical, slow, slow_cold and fast.

### Loads for the CTLE and the clocks

Each eye node (ep, en) now carries 8 × 16.8 = 134 fF of slicer input at typical (132 to 136 fF over the corners), twice the first cut's 66 fF, before the 40 fF wire estimate. Each slicer clock input takes 21.5 fF (19.9 fF at slow_cold), so ck0b and ck180b carry 64.5 fF of slicers and ck90b and ck270b 21.5 fF, besides their demultiplexer stage, the divider and the 50 fF wire. The CTLE bandwidth and pulse response, the clock-buffer edges and the phase per code must be measured with these loads. The threshold pairs put the same 16.8 fF per input on vtp, vtn and vmid.

### Common mode

The eye-node common mode is set by the CTLE and is not 1.28 V at every corner (the DAC bench reads 1.19 V at slow and 1.23 V at slow_cold from the replica). We reran the testbench with every input at 1.15 V and at 1.4 V. A lower common mode leaves the lvt pairs less overdrive, so they run at a higher gm/Id and a given trim capacitance is worth fewer mV.

| Figure | Common mode | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Trim range, mV | 1.15 V | ±65.0 | ±60.5 | ±43.3 | ±75.4 |
| | 1.28 V | ±74.0 | ±68.3 | ±49.7 | ±83.5 |
| | 1.4 V | ±80.3 | ±74.3 | ±53.5 | ±88.4 |
| Trim LSB, mV | 1.15 V | 2.10 | 1.95 | 1.40 | 2.43 |
| | 1.4 V | 2.59 | 2.40 | 1.73 | 2.85 |
| Decision time, ps | 1.15 V | 219 | 291 | 276 | 159 |
| | 1.4 V | 214 | 285 | 277 | 156 |
| Threshold at 150 mV, mV | 1.15 V | 165.8 | 161.8 | 166.9 | 169.9 |
| | 1.4 V | 167.4 | 163.1 | 168.7 | 171.2 |
| Power, µW | 1.15 V | 448 | 440 | 396 | 462 |
| | 1.4 V | 483 | 473 | 429 | 497 |

The decision time stays under 300 ps at slow down to 1.15 V. The trim range at slow_cold, however, falls to ±43.3 mV at 1.15 V, below the ±45 mV budget. At 1.23 V, where the replica puts the common mode at slow_cold today, it is ±47.2 mV with an LSB of 1.52 mV. The eye-node common mode at slow_cold must therefore stay above about 1.19 V, or the trim must be made stronger, which would raise the LSB at fast above 3 mV.

The offset without mismatch is the bisection step, since the circuit is symmetric. The decision time runs from clk at half supply to the later of q and qb at half supply, for a 5 mV input of either sign after a decision of the other sign. The power is taken with q toggling every cycle, which is the worst case. The clock capacitance is the charge drawn through the rising half period divided by vdd.

The threshold pair gives 167 mV instead of 150 mV at typical because the eye pair kicks its 350 ohm sources during evaluation while the threshold pair sits on 0.5 pF. The larger eye pair kicks harder than the first cut did (158 mV). The error behaves as a gain of about 1.11 on the eye input and is trained out with the DAC code. It depends on what drives the two pairs, so the model does not take it from this bench. In the lane the eight slicers sit on the CTLE's outputs, each rising slice clock kicks the eye nodes' common mode up by about 30 mV, and vtp and vtn sit on 0.8 pF. There the gain was about 0.97 at slow_cold, and the model takes it from an in-place transient of the front end, the DAC and the eight clocked slicers (model note, "Parameters from the block benches").

### Mismatch

We ran the offset bisection alone (12 steps over ±160 mV, 1.5 ns transients, eye and threshold inputs as in the testbench) at typical with `MC_MM_SWITCH = 1` and `.option seed` set to 1 through 40, one ngspice run a seed. This deck is not in the tree.

| Design | Seeds | Offset sigma | Mean | Largest |
|---|---|---|---|---|
| first cut (4.5/0.2 um pairs, 3.5 um tail) | 40 | 16.5 mV | 0.6 mV | 37.5 mV |
| present core | 40 | 11.1 mV | 0.3 mV | 24.6 mV |

Seed by seed, the present core gives 0.67 times the offset of the first cut. The sigma meets the 12 mV budget by a small margin, and 40 seeds estimate it only to about ±11%. The largest offset, 24.6 mV, lies well inside the trim range at every corner, including slow_cold (±49.7 mV at 1.28 V and ±47.2 mV at 1.23 V).

Each testbench run took 30 to 34 CPU-seconds on a machine busy with other runs (16 to 20 s on a quiet one), each mismatch seed about 6 CPU-seconds, and each code sweep with its hysteresis check 7.5 to 9 CPU-minutes.

## Open points

The power is 466 uW at typical against about 250 uW, so the eight slicers take 3.7 mW of the 2 mW budget line. The doubled eye-node load has to be taken up by the CTLE, and the doubled clock load by the clock buffers and the phase-per-code measurement. The trim range at slow_cold depends on the eye-node common mode (see Common mode), and single trim steps at fast reach 3.3 mV.

The mismatch runs were made before bits 0 and 1 of the trim were widened by 11 and 25 nm. That change moves no device of the comparator, so the offset sigma is not expected to move, but it was not rerun.

Not run: kickback on the eye and threshold nodes as a waveform, noise, metastability statistics, mismatch at other corners, supply and clock-edge variation, and any layout.
