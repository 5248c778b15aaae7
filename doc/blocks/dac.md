# Threshold DAC

The DAC gives the outer slicers their threshold. It is one res_high_po ladder of 62 equal segments (63 taps) centred on `cmref`, the replica of the eye-node common mode from `ctle_bias`. A current mirrored from `nbias` enters at the top tap and leaves at the bottom tap, so the ladder hangs symmetrically around cmref. Code k (0 to 31) puts tap 31 + k on `vtp` and tap 31 - k on `vtn`, so vtp - vtn = k·LSB with LSB = 2·I·R of one segment. `vmid` is tap 31 itself. Every figure below comes from schematic-level ngspice runs with estimated wire loads, not from a layout.

## Design

### Ladder and current

Each segment is a 3 × 2.28 µm res_high_po strip of 382 Ω at typical. The 3 µm width keeps the poly head under a third of the segment. The ladder carries 18.4 µA, so the LSB is 14.1 mV at typical and full scale (31 LSB) is 437 mV. We keep the LSB about 1% above the 14 mV floor because the ladder current follows cmref through the cascodes below. It fell by 1% when the front end moved cmref from 1.293 to 1.255 V at typical. The current comes from two 1:1 copies (2/1 µm, the same device as the reference diode in ctle_bias) of the bench's 20 µA. One sinks at the bottom tap and the other feeds a 300/3 µm pfet mirror whose copy sources into the top tap. The pfets are wide so that they stay saturated with only 150 to 200 mV across them.

Any difference between the top and bottom currents has to come out of cmref, which has a few kΩ of source resistance. Two details keep that difference small (see `doc/failures/dac-cmref-current.md`):

- Both nfet copies sit under 20/0.5 µm cascodes whose gates are on tap 0, so both drains are at tap 0 less one Vgs (about 0.35 V at typical) and the copies match. This costs about 7% of the current, which is why the ladder carries 18.4 µA rather than 20 µA.
- The pfet diode takes its gate from below a 32 kΩ res_high_po in its drain. It then works at 0.2 to 0.65 V over the corners, close to the 0.18 to 0.43 V across the top source, instead of at its full Vsg of about 1 V.

The cmref current is 0.1 µA at typical and at most 0.25 µA over the corners. The whole DAC draws 37 µA (67 µW at typical), half in the ladder and half in the pfet reference branch. When ctle_bias pulls nbias to vss, all four mirror devices turn off and the DAC draws only leakage (0.014 nA at typical, 0.6 nA at slow). The ladder then floats to cmref, so vtp, vtn and vmid all sit at cmref.

The LSB follows the segment resistance over the corners (12.19 mV at fast to 15.63 mV at slow). At fast, full scale is 378 mV, which is 1.2 L for an outer level of up to 315 mV. At slow_cold the LSB is 15.11 mV.

### Switch trees

vtp and vtn each have a five-level binary tree of transmission gates (`dac_tree`, 31 `dac_select` cells), with c0 at the leaves and c4 at the output. The DAC makes its own complements of the code bits (`dac_inverter`). The gates carry no DC current, so the tree adds no error at DC, and their size (4/0.15 µm for both devices) is set by speed. The vtn taps lie between about 0.95 and 1.28 V, where the nfet has little gate drive above its body-raised threshold and the pfet has a Vsg close to its own threshold. Minimum gates left a full-scale step settling for more than 1 µs at slow_cold (`doc/failures/dac-switch-settling.md`). The vtp tree is the same cell, so both outputs see the same source impedance. With unequal trees, the common-mode kickback of the slicers turned into a differential error of several mV. The ladder segments are `dac_segment` cells. The netlist was regrouped into these cells without changing a device, and the static bench of the time gave the same 42 figures, to the printed digit, before and after at typical.

A full-scale code step settles to half an LSB within 102 ns at typical and 860.5 ns at slow_cold, where the step from 0 to 31 is the slow one (`benches/dac_settle.sp` on the cells of 6b729eb at every corner, schematic). Earlier notes gave 517 ns at slow_cold, from a run that no longer repeats, and the bench then stopped at 1,200 ns and failed at slow_cold on eb68628 and 7fb3328. The logic should therefore wait at least 0.9 µs after a full-scale code change before it counts slicer decisions. Its threshold search only steps one code at a time. A step of one code moves far less charge and settles sooner, but it was not simulated. The c0 input is loaded by about 0.2 pF of switch gates and c4 by about 16 fF.

vmid reaches tap 31 through one always-on gate of the same size as a tree switch.

### Decoupling

vtp, vtn and vmid each have a 20 × 20 µm MIM decap (0.8 pF at typical) and a 30 fF wire estimate. nbias carries a 30 fF wire estimate for the run from ctle_bias.

When the clocks start, all slicer inputs change their gate charge at the first edges, and the DAC outputs recover with a time constant of some 40 ns (longer at slow_cold). Starting from an operating point with every slicer in reset, the kickback bench shows vtp - vtn moving by 6.6 to 7.8 mV in the first nanosecond over the corners, and by a mean of 1.1 to 2.2 mV from 20 to 40 ns, except at slow_cold, where the mean is still 5.5 mV. The doubled slicer input pairs doubled these figures (the first cut gave 3.2 to 4.0 mV peaks and 0.5 to 2.7 mV of mean shift). A lane deck should therefore start its operating point with one clock phase high, as in steady state, or compare no symbols in the first few hundred ns.

The steady state was measured only with the first-cut slicers. There the four outer slicers moved vtp - vtn by -2 to +0.6 mV at typical, and by -0.2 to -0.5 mV at the moment the slicers decide. The larger input pairs can be expected to double that. Doubling the output decaps would halve the kickback but double the settling time, so we left them at 0.8 pF. A 200 ns run of the kickback bench at slow_cold with the present slicers stopped at 130 ns on a time step too small, so the steady state at that corner is not known.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| c0, c1, c2, c3, c4 | in | code bits, k = 16·c4 + 8·c3 + 4·c2 + 2·c1 + c0, CMOS levels |
| nbias | in | gate of the 2/1 µm reference diode in ctle_bias; vss turns the DAC off |
| cmref | in | mid tap (tap 31), from the ctle_bias replica, draws at most 0.25 µA |
| vtp | out | tap 31 + k |
| vtn | out | tap 31 - k |
| vmid | out | tap 31 |
| vdd, vss | supply | 1.8 V |

The upper slicers take refp = vtp and refn = vtn, the lower slicers take them crossed, and the middle and edge slicers take vmid on both threshold inputs.

## Results

`benches/dac.sp` gives the static transfer. It takes nbias and cmref from the front end, the pads and `afe` as in rx_top (20 µA into iref, pd low, pads at rest on the termination), with a 0 V source in the cmref line to read the DAC's share of the replica current. It loads vtp, vtn and vmid with the eight slicers as they are connected in rx_top (vtp and vtn on the upper pair and, crossed, on the lower pair, vmid on both threshold inputs of the middle and edge slicers), their clocks held low and their eye inputs on the CTLE's eye nodes with the 40 fF wire estimate. Until 7fb3328 the bench used `ctle_bias` alone and put the eye inputs on cmref through 350 Ω, and the per-code figures came out the same to 10⁻⁵ mV at every corner. The code bits come from 1 kΩ drivers, decoded from one source that a DC sweep steps through the 32 codes, and pd high gives the power-down current. The mid error is vmid minus cmref at the DAC, so it shows the switch only. The DAC's cmref current, times the replica's 3 kΩ source, moves cmref itself (0.3 mV at 0.1 µA). The model of the receiver reads `dac_v_code_00` to `dac_v_code_31` (vtp - vtn in mV) from this bench at every corner.

`benches/dac_settle.sp` has the same netlist. It takes the settled ends from operating points at codes 0 and 31, steps the code from 31 to 0 at 10 ns and back at 610 ns (100 ps edges), runs to 1,810 ns, and prints the last time at which vtp - vtn lies more than half an LSB from its end. It fails if either step has not reached its end within the run. Until 6b729eb it stopped at 1,200 ns, which the step up at slow_cold outlasts.

`benches/dac_kick.sp` puts four slicers (upper and lower, on two opposite 1 GHz clocks from 50 Ω sources with 50 ps edges through inverters) on vtp and vtn at code 14 and drives their eye inputs with a seeded PAM4 pattern (±300 and ±100 mV). Its reference is a 2/1 µm diode at 20 µA and its cmref a fixed 1.28 V through 3 kΩ. Its operating point has every slicer in reset, and it runs for 40 ns.

| Figure | Bench | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| LSB (least squares), mV | dac | 14.11 | 15.63 | 15.11 | 12.19 |
| Full scale, code 31, mV | dac | 437.4 | 484.6 | 468.4 | 377.8 |
| INL, DNL, LSB | dac | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| vmid - cmref, worst code, mV | dac | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| cmref from ctle_bias, V | dac | 1.255 | 1.188 | 1.232 | 1.316 |
| cmref current, µA | dac | 0.09 | 0.01 | 0.20 | 0.11 |
| Top headroom, mV | dac | 327 | 280 | 245 | 386 |
| Supply current, µA | dac | 36.8 | 34.6 | 35.6 | 37.7 |
| Supply current with pd high, nA | dac | 0.014 | 0.59 | 0.012 | 0.013 |
| Full-scale settling to 0.5 LSB, ns | dac_settle | 102 | 110 | 860.5 | 75.5 |
| Peak kickback on vtp - vtn, mV | dac_kick | 7.4 | 7.8 | 7.8 | 6.6 |
| Mean shift of vtp - vtn, 20 to 40 ns, mV | dac_kick | 1.7 | 1.1 | 5.5 | 2.2 |

The slow_cold figures of bench `dac` come from one run of `benches/run.sh benches/dac.sp slow_cold` on the tree of 591f580 (schematic), with the reference pass switch of `ctle_bias` a transmission gate. The typical, slow and fast figures of bench `dac` come from an earlier schematic run of the same bench, from before that switch was a transmission gate.

The top headroom meets the 200 mV budget at every corner, with 245 mV at slow_cold and 280 mV at slow, where ctle_bias puts cmref at 1.188 V. Full scale at fast covers 1.2 L for L up to 315 mV. The INL and DNL come from ideal matching, since no mismatch was simulated.

The static bench costs 28 to 41 CPU-seconds a corner at slow and typical and 68 to 84 at slow_cold and fast, against about 3 CPU-minutes before the settling run moved out. About 27 s of it is the netlist expansion of the eight slicers, and the bench without them takes 5 s. The rest is the DC sweep, in which ngspice falls back on gmin stepping at 8 of the 33 operating points at slow, 20 at typical, 29 at slow_cold and all 33 at fast. Neither a higher iteration limit nor a shunt on every node avoided it. `dac_settle` takes 83 to 103 CPU-seconds and `dac_kick` 67 to 81 CPU-seconds a corner. These times were taken on a machine busy with other runs.

## Not run

No mismatch was run, so the INL and DNL of a real ladder, the mismatch between the top and bottom currents and its effect on cmref are not known. No layout was drawn, so the wire loads are estimates. Kickback was run only at code 14, with the four outer slicers and without the four slicers on vmid, and with bench clocks rather than the interpolators and clock buffers. Settling was run only for full-scale steps. Noise was not simulated.
