# Supply network

The lane runs from one 1.8 V domain that reaches the die through a package. The package is a bench element (`benches/package.sp`), and the on-chip decoupling is a block of rx_top (`spice/decap.sp`, instance `xdecap vdd vss decap`). Every figure below is a schematic-level ngspice run, not a layout.

## Package

Each supply goes through two bond wires in parallel, each 1 nH and 0.1 Ω, with 1 pF of pad capacitance. The pad capacitances sit at the die side of the wires and go to the board reference, as in an IBIS package model. Between vdd and vss the loop is therefore 1 nH and 0.1 Ω.

```
.subckt package vdd_board vss_board vdd_chip vss_chip
```

## Decap

A plain 100 pF decap against the 1 nH loop rings near 500 MHz, the second harmonic of clk250, with a Q of about 30 and a peak of about 100 Ω. We split the decap into two banks of nfet_01v8 MOS capacitance (gate on the supply side, source, drain and body on vss):

| Bank | Capacitance | Series resistance | Purpose |
|---|---|---|---|
| undamped | 20 pF (32 × 20/4 µm) | none | holds the clock-buffer edges locally |
| damped | 106 pF (28 units of 6 × 20/4 µm) | 4.6 Ω (28 res_high_po strips of 5.73/1 µm, 129 Ω each) | sets the low-frequency impedance and damps the resonance |

With an undamped C1 and a damped C2 behind Rd, the package rings twice: with C1 alone near 1.1 GHz, where the damped bank looks like Rd across the tank, and with C1 + C2 near 450 MHz, where Rd sits in series. The two Q values are Rd·√(C1/L) and √(L/(C1 + C2))/Rd, whose product √(C1/(C1 + C2)) only depends on the split. With C2 about five times C1 both can be held near 0.64, which sets Rd = 0.64·√(L/C1) ≈ 4.5 Ω. The lane's own capacitance between vdd and vss is only about 3 pF (below), so nearly all of C1 has to be decap.

The MOS gates are 4 µm long so that the channel resistance of each device, which the quasi-static kit model does not show, adds a time constant of only about 30 ps. The gate area is 16,000 µm² (13,440 µm² damped, 2,560 µm² undamped) and the resistors take about 500 µm², so the block should fit in about 145 × 145 µm with contacts and guard rings. MIM capacitance could be stacked over it but is not counted.

The kit's nfet_01v8 model has gate tunneling switched off (`igcmod = igbmod = 0`), so the simulated leakage of the decap is junction leakage only, a few pA. The real thin-oxide gate current of 16,000 µm² is not known from the kit and is not included in any figure here.

## Bench

`benches/supply.sp` feeds the board supply through the package into the decap and a stand-in for the rest of the lane: 3 pF and 55 Ω between the chip rails. These come from an AC run of the whole rx_top at typical with static clocks, which showed 2.6 to 3.0 pF and 17 to 25 mS between its supply pins from 100 MHz to 3 GHz. A second copy of the package with a plain 126 pF capacitor shows what the damping buys.

The AC part injects 1 A into the chip supply from 10 MHz to 3 GHz and prints the peak impedance, its frequency and its Q (peak frequency over the half-power bandwidth). The transient part switches the real load on the chip rails: the four clock buffers (`clkbuf`) from 50 Ω phase sources with 50 ps edges, ck0 and ck180 at the same instant, the divider and the eight demultiplexers as in rx_top, and MIM stand-ins for the slicer clock inputs and the clock wire (115 fF on ck0b and ck180b, 72 fF on ck90b and ck270b). Each demultiplexer input is driven four symbols high and four low, so every output toggles on every clk250 edge, which is the most current the block draws at once. The ripple is the peak-to-peak of vdd - vss at the die from 14 ns to 30 ns (four clk250 periods).

## Results

| Figure | Bench | typical | slow | slow_cold | fast | Budget |
|---|---|---|---|---|---|---|
| supply_peak_ohm | supply | 4.87 |  | | | |
| supply_peak_mhz | supply | 686 |  | | | |
| supply_q | supply | 0.61 |  | | | |
| supply_plain_peak_ohm | supply | 32.1 |  | | | |
| supply_ripple_mv | supply | 33.6 |  | | | 30 |
| supply_decap_leakage_na | supply | 0.0006 |  | | | |

The damping works as intended: the peak impedance falls from 32 Ω with a plain decap of the same size to 4.9 Ω, with a Q of 0.61. The ripple, however, is 33.6 mV at typical and misses the 30 mV budget (`doc/failures/supply-ripple.md`). The clock buffers alone give 11 mV, so most of it comes with the demultiplexer edges, whose current the damped bank can only supply through its 4.6 Ω.

## Not run

The supply bench was run at typical only. Slow, slow_cold and fast were not run, and the transient costs about 4 CPU-minutes a corner. The lane itself is not yet fed through the package, so the ripple under real data with the slicers, CTLE and interpolators switching has not been seen. No layout was drawn, so the decap's wiring resistance and the spread of the decap over the die are not modelled.
