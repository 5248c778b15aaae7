# Supply network

The lane runs from one 1.8 V domain that reaches the die through a package. The package is a bench element (`benches/package.sp`), and the on-chip decoupling is a block of rx_top (`spice/decap.sp`, instance `xdecap vdd vss decap`). Every figure below is a schematic-level ngspice run, not a layout.

## Package

Each supply goes through two bond wires in parallel, each 1 nH and 0.1 Ω, with 1 pF of pad capacitance. The pad capacitances sit at the die side of the wires and go to the board reference, as in an IBIS package model. Between vdd and vss the loop is therefore 1 nH and 0.1 Ω.

```
.subckt package vdd_board vss_board vdd_chip vss_chip
```

## Decap

A plain decap against the 1 nH loop rings with a high Q. 100 pF would peak near 500 MHz, the second harmonic of clk250, at about 100 Ω. We split the decap into two banks of nfet_01v8 MOS capacitance (gate on the supply side, source, drain and body on vss):

| Bank | Capacitance | Series resistance | Purpose |
|---|---|---|---|
| undamped | 40 pF (64 × 20/4 µm) | none | carries the edges of the clock buffers, slicers and demultiplexers |
| damped | 200 pF (40 units of 8 × 20/4 µm) | 3.2 Ω (40 res_high_po strips of 5.73/1 µm, 129 Ω each) | sets the impedance below 1 GHz and damps the resonance |

With an undamped C1 and a damped C2 behind Rd, the package rings twice: with C1 alone near 800 MHz, where the damped bank looks like Rd across the tank, and with C1 + C2 near 320 MHz, where Rd sits in series. The two Q values are Rd·√(C1/L) and √(L/(C1 + C2))/Rd, whose product √(C1/(C1 + C2)) only depends on the split. With C2 five times C1 both can be held near 0.64, which sets Rd = 0.64·√(L/C1) = 3.2 Ω. In the bench the two peaks merge into one at about 500 MHz.

The size of C1 comes from the edges. The clock buffers and the demultiplexers each draw peaks of 7 to 8 mA, and the slicers 6 mA, within a few tens of ps. Whatever C1 cannot hold comes through Rd, so the ripple follows C1 and Rd more than the resonance.

The MOS gates are 4 µm long so that the channel resistance of each device, which the quasi-static kit model does not show, adds a time constant of only about 30 ps. The gate area is 30,720 µm² (5,120 µm² undamped, 25,600 µm² damped) and the resistors take about 720 µm². With contacts and guard rings the block should fit in about 200 × 200 µm, twice the first cut. MIM capacitance could be stacked over it but is not counted.

The kit's nfet_01v8 model has gate tunnelling switched off (`igcmod = igbmod = 0`), so the simulated leakage of the decap is junction leakage only. The real thin-oxide gate current of 30,720 µm² is not known from the kit and is not included in any figure here.

## Bench

`benches/supply.sp` feeds the board supply through the package into the decap, the switching part of the lane and a stand-in for the rest of rx_top. The switching part is as in rx_top:

- the four clock buffers (`clkbuf`) from 50 Ω bench phases with 50 ps edges, ck0 and ck180 at the same instant, each with its 50 fF wire estimate,
- the eight slicers on the buffered clocks, their eye inputs at ±300 mV about 1.28 V from 350 Ω a side with the 40 fF wire estimate, and their threshold inputs at ±100 mV and at the mid tap through 3 kΩ with the DAC's 0.8 pF decap,
- the divider and the eight demultiplexers on the slicer outputs, with 10 fF on each output.

The eye input flips every 4 ns, so every slicer makes four equal decisions and then four of the other sign, and every demultiplexer output toggles on every clk250 edge. This is the most current that these blocks draw at once. Each group has its own 0 V source in its vdd line, so its current can be read.

The stand-in is 2.2 pF of MIM and a 400 Ω res_high_po between the chip rails. An AC run of rx_top at typical without the decap, clock buffers, slicers, divider and demultiplexers, with static clocks, shows 2.0 to 2.3 pF and 1.3 to 4.8 mS between its supply pins from 100 MHz to 1 GHz (2.5 mS near 500 MHz). This is the CTLE, its bias, the DAC, the termination and the interpolators. The resistor stands for the small-signal conductance only. The deck of that AC run is not in the tree. A rerun after the front end moved vcm to 5/7 of the supply and gained its common-mode window comparator gave 2.0 to 2.3 pF and 1.5 to 4.6 mS over the same band. The first cut used 3 pF and 55 Ω, measured on the whole rx_top, which counted the switched blocks twice. A second copy of the package with a plain 240 pF MIM capacitor and the same stand-in shows what the damping buys.

The AC part injects 1 A into the chip supply from 10 MHz to 3 GHz and prints the peak impedance, its frequency and its Q (peak frequency over the half-power bandwidth). The ripple is the peak-to-peak of vdd - vss at the die from 14 ns to 30 ns, two periods of the data pattern.

## Results

| Figure | typical | slow | slow_cold | fast | Budget |
|---|---|---|---|---|---|
| supply_peak_ohm | 3.60 | 3.97 | 3.92 | 3.46 | |
| supply_peak_mhz | 503 | 577 | 558 | 428 | |
| supply_q | 0.60 | 0.70 | 0.69 | 0.60 | |
| supply_plain_peak_ohm | 37.2 | 34.4 | 34.2 | 40.7 | |
| supply_ripple_mv | 21.3 | 19.7 | 18.5 | 19.8 | 30 |
| supply_mean_v | 1.799 | 1.709 | 1.709 | 1.889 | |
| supply_clocks_ma | 1.78 | 1.75 | 1.64 | 1.83 | |
| supply_clocks_peak_ma | 7.6 | 6.0 | 5.9 | 10.2 | |
| supply_slicers_ma | 1.76 | 1.83 | 1.68 | 1.71 | |
| supply_slicers_peak_ma | 6.1 | 4.8 | 4.9 | 8.0 | |
| supply_demux_ma | 0.82 | 0.81 | 0.76 | 0.84 | |
| supply_demux_peak_ma | 7.7 | 6.4 | 6.0 | 9.7 | |

The damping brings the peak impedance from 34 to 41 Ω with a plain decap of the same size down to 3.5 to 4.0 Ω, with a Q of 0.6 to 0.7. The ripple meets the 30 mV budget at every corner, with 8.7 mV to spare at typical, where it is largest. Fast has the sharpest edges (10 mA peaks from the clock buffers) but also the smallest resistors, so its ripple stays below typical. The decap leakage is a few pA at every corner (junction only, see above). The transient costs 7.5 to 8.5 CPU-minutes a corner on a loaded machine.

The first cut's figures (20 pF undamped, 106 pF behind 4.6 Ω) came from a lighter bench with pulse sources on the demultiplexer inputs, MIM stand-ins for the slicers and the 3 pF and 55 Ω stand-in. That bench gave 33.6 mV at typical. On the present bench at typical the first cut's decap gives 35.5 mV of ripple and a 5.0 Ω peak at 694 MHz, against 21.3 mV and 3.6 Ω with the present one. The heavier bench (real slicers, smaller stand-in) costs about 2 mV, and the larger decap saves 14 mV. That run used a copy of the first cut's decap in a deck that is not in the tree.

## Not run

The interpolators are not switched in the bench. Their supply current comes on top of the figures above, and they are in the stand-in only as capacitance. The lane itself is not yet fed through the package, so the ripple under real data with the CTLE and interpolators switching has not been seen. No layout was drawn, so the decap's wiring resistance and the spread of the decap over the die are not modelled.
