# Threshold DAC

The DAC gives the outer slicers their threshold. It is one res_high_po ladder of 62 equal segments (63 taps) centred on `cmref`, the replica of the eye-node common mode from `ctle_bias`. A current mirrored from `nbias` enters at the top tap and leaves at the bottom tap, so the ladder hangs symmetrically around cmref. Code k (0 to 31) puts tap 31 + k on `vtp` and tap 31 - k on `vtn`, so vtp - vtn = k·LSB with LSB = 2·I·R of one segment. `vmid` is tap 31 itself. Every figure below comes from schematic-level ngspice runs with estimated wire loads, not from a layout.

## Design

### Ladder and current

Each segment is a 3 × 2.23 µm res_high_po strip of 377 Ω at typical. The 3 µm width keeps the poly head under a third of the segment. The ladder carries 18.5 µA, so the LSB is 14.0 mV at typical and full scale (31 LSB) is 435 mV. The current comes from two 1:1 copies (2/1 µm, the same device as the reference diode in ctle_bias) of the bench's 20 µA. One sinks at the bottom tap and the other feeds a 300/3 µm pfet mirror whose copy sources into the top tap. The pfets are wide so that they stay saturated with only 150 to 200 mV across them.

Any difference between the top and bottom currents has to come out of cmref, which has a few kΩ of source resistance. Two details keep that difference small (see `doc/failures/dac-cmref-current.md`):

- Both nfet copies sit under 20/0.5 µm cascodes whose gates are on tap 0, so both drains are at tap 0 less one Vgs (about 0.35 V at typical) and the copies match. This costs about 7% of the current, which is why the ladder carries 18.5 µA rather than 20 µA.
- The pfet diode takes its gate from below a 32 kΩ res_high_po in its drain. It then works at 0.2 to 0.65 V over the corners, close to the 0.18 to 0.43 V across the top source, instead of at its full Vsg of about 1 V.

The cmref current is 0.1 µA at typical and at most 0.25 µA over the corners. The whole DAC draws 37 µA (67 µW at typical), half in the ladder and half in the pfet reference branch. When ctle_bias pulls nbias to vss, all four mirror devices turn off and the DAC draws only leakage (0.15 nA at typical, 11 nA at slow). The ladder then floats to cmref, so vtp, vtn and vmid all sit at cmref.

The LSB follows the segment resistance over the corners (11.96 mV at fast to 16.23 mV at slow). At fast, full scale is 371 mV, which is 1.2 L for an outer level of up to 309 mV.

### Switch trees

vtp and vtn each have a five-level binary tree of transmission gates (`dac_tree`, 31 `dac_select` cells), with c0 at the leaves and c4 at the output. The DAC makes its own complements of the code bits (`dac_inverter`). The gates carry no DC current, so the tree adds no error at DC, and their size (4/0.15 µm for both devices) is set by speed. The vtn taps lie between about 0.95 and 1.28 V, where the nfet has little gate drive above its body-raised threshold and the pfet has a Vsg close to its own threshold. Minimum gates left a full-scale step settling for more than 1 µs at slow_cold (`doc/failures/dac-switch-settling.md`). The vtp tree is the same cell, so both outputs see the same source impedance. With unequal trees, the common-mode kickback of the slicers turned into a differential error of several mV. The ladder segments are `dac_segment` cells. The netlist was regrouped into these cells without changing a device, and the static bench of the time gave the same 42 figures, to the printed digit, before and after at typical.

A full-scale code step settles to half an LSB within 96 ns at typical and 387 ns at slow_cold. The logic should therefore wait at least 0.5 µs after a code change before it counts slicer decisions. The c0 input is loaded by about 0.2 pF of switch gates and c4 by about 16 fF.

vmid reaches tap 31 through one always-on gate of the same size as a tree switch.

### Decoupling

vtp, vtn and vmid each have a 20 × 20 µm MIM decap (0.8 pF at typical) and a 30 fF wire estimate. nbias carries a 30 fF wire estimate for the run from ctle_bias.

In steady state the four outer slicers at 1 GHz move vtp - vtn by -2 to +0.6 mV (typical), and by -0.2 to -0.5 mV at the moment the slicers decide. A larger disturbance appears when the clocks start. All slicer inputs change their gate charge at the first edges, and the DAC outputs recover with a time constant of about 40 ns. Starting from an operating point with every slicer in reset, vtp - vtn moves by up to 4 mV in the first nanosecond and by up to 2.7 mV (slow_cold) in the following 30 ns. At slow_cold it is back within 0.5 mV after about 120 ns. A lane deck that compares symbols earlier than that should start its operating point with one clock phase high, as in steady state. In a 200 ns run at typical started that way, the peak disturbance was 2.6 mV in the first cycle, the mean shift stayed within 0.2 mV, and the value at the decision instants was -1.2 to -0.2 mV throughout.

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

`benches/dac.sp` takes nbias and cmref from the real `ctle_bias` (20 µA into iref, pd low), with a 0 V source in the cmref line to read the DAC's share of the replica current. It loads vtp, vtn and vmid with the eight slicers as they are connected in rx_top (vtp and vtn on the upper pair and, crossed, on the lower pair, vmid on both threshold inputs of the middle and edge slicers), their clocks held low and their eye inputs on cmref through 350 Ω with the 40 fF eye-node wire estimate. The code bits are DC levels through 1 kΩ, one operating point a code. A full-scale step from 31 to 0 at 10 ns and back at 610 ns (100 ps edges) gives the settling time, and pd high gives the power-down current. `benches/dac_kick.sp` puts four slicers (upper and lower, on two opposite 1 GHz clocks from 50 Ω sources with 50 ps edges through inverters) on vtp and vtn at code 14 and drives their eye inputs with a seeded PAM4 pattern (±300 and ±100 mV). Its operating point has every slicer in reset, and it runs for 40 ns.

The mid error is vmid minus cmref at the DAC, so it shows the switch only. The DAC's cmref current, times the replica's 3 kΩ source, moves cmref itself (0.3 mV at 0.1 µA).

| Figure | Bench | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| LSB (least squares), mV | dac | 14.06 | 15.85 | 12.70 | |
| Full scale, code 31, mV | dac | 435.9 | 491.5 | 393.7 | |
| INL, DNL, LSB | dac | < 0.001 | < 0.001 | < 0.001 | |
| vmid - cmref, worst code, mV | dac | < 0.001 | < 0.001 | < 0.001 | |
| cmref from ctle_bias, V | dac | 1.293 | 1.231 | 1.258 | |
| cmref current, µA | dac | 0.11 | 0.02 | 0.16 | |
| Top headroom, mV | dac | 290 | 233 | 256 | |
| Supply current, µA | dac | 37.2 | 35.6 | 30.3 | |
| Supply current with pd high, nA | dac | 1.9 | 37 | 0.01 | |
| Full-scale settling to 0.5 LSB, ns | dac | 94 | 110 | 314 | |

The earlier bench, which fed cmref from a fixed 1.28 V through 3 kΩ and loaded the outputs with MIM stand-ins, gave these at the four corners:

| Figure | Bench | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| LSB (least squares), mV | dac, fixed cmref | 14.02 | 16.23 | 15.18 | 11.96 |
| Full scale, code 31, mV | dac, fixed cmref | 434.6 | 503.1 | 470.6 | 370.6 |
| Top headroom, mV | dac, fixed cmref | 304 | 180 | 197 | 425 |
| Full-scale settling to 0.5 LSB, ns | dac, fixed cmref | 96 | 109 | 387 | 79 |
| Peak kickback on vtp - vtn, mV | dac_kick | 3.7 | 4.0 | 4.0 | 3.2 |
| Mean shift of vtp - vtn, 20 to 40 ns, mV | dac_kick | 0.8 | 0.5 | 2.7 | 1.1 |

With the real replica the top headroom at slow is 233 mV, which meets the 200 mV budget, because ctle_bias puts cmref at 1.231 V there rather than the 1.28 V of the earlier bench. Moving the eye-node common mode down to 1.15 to 1.22 V at slow, as the common-mode budget asks, will raise it further. The present bench was run at typical, slow and slow_cold, not at fast. At slow_cold the ladder carries about 17% less current than with the bench diode of the earlier bench (30.3 against 36.3 µA of supply), so the LSB is 12.7 mV rather than 15.2 mV. The cause has not been found yet, and the full scale there (394 mV) must still be checked against 1.2 L (`doc/failures/dac-headroom.md`).

The INL and DNL come from ideal matching, since no mismatch was simulated. The present bench takes about 3 CPU-minutes a corner, most of it in the settling transient with the eight slicers on the outputs. `dac_kick` takes 24 to 32 CPU-seconds a corner and was not rerun with the larger slicers.

## Not run

No mismatch was run, so the INL and DNL of a real ladder, the mismatch between the top and bottom currents and its effect on cmref are not known. No layout was drawn, so the wire loads are estimates. Kickback was run only at code 14, with the four outer slicers and without the four slicers on vmid, and with bench clocks rather than the interpolators and clock buffers. Noise was not simulated.
