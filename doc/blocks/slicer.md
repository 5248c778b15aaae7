# Slicer

The slicer is a StrongARM comparator with two nfet_01v8_lvt input pairs on the same integration nodes. The eye pair (inp, inn) and the threshold pair (refn, refp) are identical devices on one clocked tail, so q goes high when (inp - inn) - (refp - refn) > 0. While clk is low every internal node is reset to vdd. When clk rises the sum nodes (sum_p, sum_n) discharge, the cross-coupled stage resolves, and the regeneration node on the winning side (regen_p for a positive decision) falls.

The regeneration nodes drive nothing but two equal inverters. Their switching point sits high (about 0.9 V) so a decision gets through early. The losing node dips to about 1.02 V, and its inverter output then moves by less than 0.1 V at every corner. The inverter outputs, set and reset, drive an SR latch made of nfet pull-downs, nfet source-follower pull-ups and a cross-coupled keeper. During reset both set and reset are low and the keeper holds q and qb, so the outputs stay valid for the whole clock period. We tried a NAND latch straight on the regeneration nodes first. Its input load depends on the stored state, which gave several mV of hysteresis (see doc/failures).

Reset devices and two equalizers bring both node pairs back to vdd, and to each other, within the 450 ps of reset. Measured hysteresis (switching point after a +50 mV decision minus after a -50 mV decision) is below the 0.13 mV bisection step at typical, slow and fast, and 0.75 mV at slow_cold.

## Offset trim

The trim is a set of pfet varactors with source and drain on a sum node and the gate on an active-low trim line. A varactor adds about 1.5 fF per um of width while its line is low. The decision forms within about 30 ps of the clock edge, so a capacitor behind a series switch hardly counts there (an nfet switch does not even conduct until the sum node has fallen below about 1.1 V). The varactor channel therefore is the trim capacitance.

Each bit has two lines, trim_pK (low when tK and ts are high) and trim_nK (low when tK is high and ts is low). A line is driven by a pfet from vdd and an nfet whose source is the buffered sign, so the unselected line is held high only weakly. This is enough because that line sits near 1.7 V at the clock edge, which keeps its varactors off while the decision forms. Bits 2 to 4 are single varactors. One LSB is about 0.15 fF, smaller than any device, so bits 0 and 1 switch a pair instead: a wider varactor onto the selected side and a 0.42 um one onto the other. A third varactor on each side, gated by tK itself, is on while the bit is off and keeps the common-mode load of the pair constant.

The trim code is sign-magnitude. Code +k (ts = 1, magnitude k) puts capacitance on sum_p and raises the switching point by about k LSB. Code -k lowers it. So a slicer that switches at +20 mV needs a code near -20 mV / LSB. A code sweep at typical (all 63 codes, not part of the testbench) is monotonic, with steps from 1.63 to 2.75 mV and no step between -0 and +0.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | eye nodes, about 8.3 fF each with clk high |
| refp, refn | in | threshold pair, same devices as the eye pair |
| clk | in | reset while low, evaluate while high, about 11 fF |
| q, qb | out | decision, held for the whole clock period, sized for 13 fF each |
| t0, t1, t2, t3, t4 | in | trim magnitude, binary, t0 is the LSB, and t0 and t1 also gate two varactors each |
| ts | in | trim sign, high puts capacitance on the inp side |
| vdd, vss | supply | 1.8 V |

The cell holds 69 MOSFETs: 15 in the comparator, 12 in the buffers and latch, and 42 in the trim.

## Results

All figures are schematic-level simulations of benches/slicer.sp (inputs from 350 ohm a side at 1.28 V common mode, 1 GHz clock from 50 ohm with 50 ps edges, 3 fF inverter plus 10 fF on each output).

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| slicer_offset_mv | 0.08 | 0.08 | 0.08 | 0.08 |
| slicer_trim_pos_mv | 72.9 | 67.4 | 48.1 | 77.4 |
| slicer_trim_neg_mv | -72.7 | -67.2 | -47.9 | -77.5 |
| slicer_trim_lsb_mv | 2.35 | 2.17 | 1.55 | 2.50 |
| slicer_threshold_150_mv | 158.0 | 155.8 | 158.6 | 160.0 |
| slicer_decision_ps | 227 | 307 | 288 | 172 |
| slicer_power_uw | 289 | 281 | 253 | 302 |
| slicer_clk_cap_ff | 10.8 | 10.9 | 10.0 | 10.9 |
| slicer_input_cap_ff | 8.3 | 8.2 | 8.3 | 8.5 |

The offset without mismatch is the bisection step, since the circuit is symmetric. The decision time runs from clk at half supply to the later of q and qb at half supply, for a 5 mV input of either sign after a decision of the other sign. The power is taken with q toggling every cycle, which is the worst case. The clock capacitance is the charge drawn through the rising half period divided by vdd.

The threshold pair gives 158 mV instead of 150 mV because the eye pair kicks its 350 ohm sources during evaluation while the threshold pair sits on 0.5 pF. With the same 350 ohm and 20 fF on the threshold inputs the bench gives 150.0 mV, and with 1 ohm eye sources 149.3 mV. The error behaves as a gain of about 1.05 on the eye input and is trained out with the DAC code.

Further runs made outside the testbench:

| Run | Result |
|---|---|
| Mismatch, typical, 40 seeds (MC_MM_SWITCH = 1) | raw offset sigma 16.5 mV, mean 0.6 mV, largest 37.6 mV |
| 10 mV threshold shift on single devices, typical | eye or threshold device 1.0, cross nfet 0.47, every other device below 0.03 |
| Common mode 1.15 V and 1.4 V, slow | trim +-59.5 and +-73.0 mV, decision 312 and 307 ps |
| Common mode 1.15 V and 1.4 V, slow_cold | trim +-42.0 and +-51.5 mV |
| Common mode 1.15 V and 1.4 V, fast | LSB 2.21 and 2.68 mV |

From the threshold sensitivities the expected sigma is 13.7 mV: 11.5 mV from the four lvt input devices (W L = 0.9 um2) and 7.5 mV from the cross nfets. The 40 seeds give somewhat more.

Each testbench run takes 16 to 19 CPU-seconds: four bisections of ten 1.5 ns transients, one 3.6 ns transient and one AC point.

## Open points

Four figures miss their budgets. The raw offset sigma is 16.5 mV against 12 mV. The trim covers the 40 mV of the specification everywhere, but at slow_cold with a 1.15 V common mode it reaches only 42 mV of the 45 mV budget. The decision time at slow is 307 ps (312 ps at 1.15 V common mode) against 300 ps. The power is 289 uW against about 250 uW. Larger input devices would lower the offset but exceed 10 fF of input capacitance, and a larger trim would push the LSB at fast with 1.4 V common mode above 3 mV.

Not run: kickback on the eye and threshold nodes as a waveform, noise, metastability statistics, the code sweep at other corners, mismatch at other corners, supply and clock-edge variation, and any layout.
