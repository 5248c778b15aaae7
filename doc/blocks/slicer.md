# Slicer

The slicer is a StrongARM comparator with two nfet_01v8_lvt input pairs on the same integration nodes. The eye pair (inp, inn) and the threshold pair (refn, refp) are identical devices on one clocked tail, so q goes high when (inp - inn) - (refp - refn) > 0. While clk is low every internal node is reset to vdd. When clk rises the sum nodes (sum_p, sum_n) discharge, the cross-coupled stage resolves, and the regeneration node on the winning side (regen_p for a positive decision) falls.

The regeneration nodes drive nothing but two equal inverters. Their switching point sits high (about 0.9 V) so a decision gets through early. The losing node dips to about 1.02 V, and its inverter output then moves by less than 0.1 V at every corner. The inverter outputs, set and reset, drive an SR latch made of nfet pull-downs, nfet source-follower pull-ups and a cross-coupled keeper. During reset both set and reset are low and the keeper holds q and qb, so the outputs stay valid for the whole clock period. We tried a NAND latch straight on the regeneration nodes first. Its input load depends on the stored state, which gave several mV of hysteresis (see doc/failures).

Reset devices and two equalizers bring both node pairs back to vdd, and to each other, within the 450 ps of reset. Measured hysteresis (switching point after a +50 mV decision minus after a -50 mV decision) is below the 0.13 mV bisection step at typical, slow and fast, and 0.75 mV at slow_cold on the first cut (see Sizing). It has not been measured on the present core.

## Offset trim

The trim is a set of pfet varactors with source and drain on a sum node and the gate on an active-low trim line. A varactor adds about 1.5 fF per um of width while its line is low. The decision forms within about 30 ps of the clock edge, so a capacitor behind a series switch hardly counts there (an nfet switch does not even conduct until the sum node has fallen below about 1.1 V). The varactor channel therefore is the trim capacitance.

Each bit has two lines, trim_pK (low when tK and ts are high) and trim_nK (low when tK is high and ts is low). A line is driven by a pfet from vdd and an nfet whose source is the buffered sign, so the unselected line is held high only weakly. This is enough because that line sits near 1.7 V at the clock edge, which keeps its varactors off while the decision forms. Bits 2 to 4 are single varactors. One LSB is about 0.3 fF, smaller than any device, so bits 0 and 1 switch a pair instead: a wider varactor onto the selected side and a 0.84 um one onto the other. A third varactor on each side, gated by tK itself, is on while the bit is off and keeps the common-mode load of the pair constant.

The trim code is sign-magnitude. Code +k (ts = 1, magnitude k) puts capacitance on sum_p and raises the switching point by about k LSB. Code -k lowers it. So a slicer that switches at +20 mV needs a code near -20 mV / LSB. A code sweep of the first cut at typical (all 63 codes, not part of the testbench) was monotonic, with steps from 1.63 to 2.75 mV and no step between -0 and +0. It has not been repeated on the present core, whose varactors are scaled with the sum-node load.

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
| slicer_trim_pos_mv | 73.9 | 68.1 | 49.6 | 83.6 | ≥ 45 (60 at typical) |
| slicer_trim_neg_mv | -73.7 | -68.0 | -49.4 | -83.5 | ≤ -45 (-60 at typical) |
| slicer_trim_lsb_mv | 2.38 | 2.19 | 1.60 | 2.70 | ≤ 3 |
| slicer_threshold_150_mv | 166.8 | 162.6 | 168.0 | 170.7 | |
| slicer_decision_ps | 215 | 285 | 274 | 156 | ≤ 300 at slow |
| slicer_power_uw | 466 | 457 | 413 | 480 | about 250 |
| slicer_clk_cap_ff | 21.5 | 21.6 | 20.0 | 21.6 | |
| slicer_input_cap_ff | 16.8 | 16.5 | 16.6 | 17.0 | |

The first cut gave 8.3 fF of input capacitance at typical (8.2 to 8.5 fF over the corners), 10.8 fF of clock capacitance and 227, 307, 288 and 172 ps of decision time at typical, slow, slow_cold and fast. The eight slicers now put about 134 fF on each eye node instead of 66 fF, before the 40 fF wire estimate, and each clock buffer carries 11 fF more for every slicer on its phase.

The offset without mismatch is the bisection step, since the circuit is symmetric. The decision time runs from clk at half supply to the later of q and qb at half supply, for a 5 mV input of either sign after a decision of the other sign. The power is taken with q toggling every cycle, which is the worst case. The clock capacitance is the charge drawn through the rising half period divided by vdd.

The threshold pair gives 167 mV instead of 150 mV at typical because the eye pair kicks its 350 ohm sources during evaluation while the threshold pair sits on 0.5 pF. The larger eye pair kicks harder than the first cut did (158 mV). The error behaves as a gain of about 1.11 on the eye input and is trained out with the DAC code.

### Mismatch

We ran the offset bisection alone (12 steps over ±160 mV, 1.5 ns transients, eye and threshold inputs as in the testbench) at typical with `MC_MM_SWITCH = 1` and `.option seed` set to 1 through 40, one ngspice run a seed. This deck is not in the tree.

| Design | Seeds | Offset sigma | Mean | Largest |
|---|---|---|---|---|
| first cut (4.5/0.2 um pairs, 3.5 um tail) | 40 | 16.5 mV | 0.6 mV | 37.5 mV |
| present core | 40 | 11.1 mV | 0.3 mV | 24.6 mV |

Seed by seed, the present core gives 0.67 times the offset of the first cut. The sigma meets the 12 mV budget by a small margin, and 40 seeds estimate it only to about ±11%. The largest offset, 24.6 mV, lies well inside the trim range at every corner, including slow_cold (±49.4 mV).

Each testbench run takes 16 to 20 CPU-seconds, and each mismatch seed about 6 CPU-seconds.

## Open points

The power is 466 uW at typical against about 250 uW, so the eight slicers take 3.7 mW of the 2 mW budget line. The doubled eye-node load has to be taken up by the CTLE, and the doubled clock load by the clock buffers and the phase-per-code measurement.

Not run: kickback on the eye and threshold nodes as a waveform, noise, metastability statistics, the code sweep at other corners, mismatch at other corners, supply and clock-edge variation, the common-mode sweeps of the first cut (1.15 and 1.4 V) on the present core, and any layout.
