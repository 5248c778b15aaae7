# Demultiplexer and dividers

The demultiplexer takes the eight 1 GHz slicer outputs to 32 bits at 250 MHz, all retimed on one clock, clk250, for the logic. It is two subcircuits. `demux` (in `spice/demux.sp`) serves one slicer and is placed eight times. `divider` (in `spice/divider.sp`) is placed once and makes the divided clocks of the four slicer clock domains and clk250. Every flip-flop is a 9-transistor TSPC flop, and the whole block has 1044 MOSFETs. Every figure below comes from schematic-level ngspice runs with estimated wire loads, not from a layout.

## Design

### One slicer: two 1:2 stages and a retiming row

Each slicer output `d` is valid for 1 ns, from 150 to 300 ps after its clock's rising edge until the same time after the next one. The first stage splits it with two flops: `even` samples on the rising edge of div2 (500 MHz) and `odd` on the rising edge of div2b. The second stage splits each 500 MHz stream again on div4 (250 MHz): `a` and `b` sample on the rising edge of div4, `c` and `d` on the rising edge of div4b. The four bits then pass through a row of four flops on clk250 and four output inverters.

The half of each stage that samples on the falling clock edge goes through a hold latch (`odd_hold`, `c_hold`, `d_hold`, open while div2 or div4 is high). The latch holds the bit for one more half period, so the first stage changes only on div2 rising and the second only on div4 rising. All four bits of a domain therefore change together, shortly after div4 rises, which is what leaves a wide window for clk250. Each hold latch closes on the same edge that launches its input flop, so its hold margin is the div2b (or div4b) inverter delay plus the flop delay, about 120 ps at typical and 90 ps at fast.

The divided clocks are made from the falling edge of the slicer clock, so div2 rises about 0.68 ns after the slicer clock at typical. That puts the first-stage sampling near the middle of the 1 ns bit without any delay line. For example, a bit that the ck0 slicers take at 0 ns is valid from 0.3 to 1.3 ns and is sampled at about 0.68 ns. At slow the divider is slower and the sampling point moves later, towards the middle of the bit.

The TSPC flop inverts and the TSPC latch does not. Every path passes three flops and the output inverter, so the outputs have the polarity of the slicer output. The flop's output node is dynamic while its clock is low, and the longest such hold is 2 ns (clk250 and div4 low).

### Bit order

`o0` to `o3` carry four consecutive bits of one slicer, `o0` the oldest. In one clk250 cycle the word holds symbols s0 to s7 (s0 the oldest). The ck0 slicers give the even symbols and the ck180 slicers the odd ones. The edge slicer e90 gives the edge between s(2j) and s(2j+1), and e270 the edge between s(2j+1) and s(2j+2).

| Slicer | o0 | o1 | o2 | o3 |
|---|---|---|---|---|
| u0 | dout2 | dout8 | dout14 | dout20 |
| m0 | dout1 | dout7 | dout13 | dout19 |
| l0 | dout0 | dout6 | dout12 | dout18 |
| u180 | dout5 | dout11 | dout17 | dout23 |
| m180 | dout4 | dout10 | dout16 | dout22 |
| l180 | dout3 | dout9 | dout15 | dout21 |
| e90 | eout0 | eout2 | eout4 | eout6 |
| e270 | eout1 | eout3 | eout5 | eout7 |

Which ck0 sample becomes s0 depends on the state in which the master divider starts, so the word boundary is fixed but arbitrary in the symbol stream. The relative order inside the word does not depend on it.

### Dividers

Each domain has a local inverter on its slicer clock (about 4 fF on ck0b to ck270b, the only load the block puts on them), a div2 flop clocked by that inverted clock, and a div4 flop clocked by div2b. Two inverters after each flop make div2 and div2b, and div4 and div4b, with 15 fF of wire estimate on each net in the ck0 and ck180 domains (three slicers) and 8 fF in the ck90 and ck270 domains.

In the ck0 domain both flops toggle (each feeds its own output back to its input), so this is the only divider with a loop. The other domains have no loop. Each copies the state of an earlier domain, 750 ps later:

| Domain | div2 flop input | div4 flop input | Hand-over |
|---|---|---|---|
| ck0 | its own output | its own output | master |
| ck270 | div2_0 | div4_0 | ck0 state, 750 ps later |
| ck180 | div2b_270 | div4b_270 | ck270 state, 750 ps later, one state ahead |
| ck90 | div2b_180 | div4b_180 | ck180 state, 750 ps later, one state ahead |

ck180 runs 250 ps ahead of ck270, and ck90 250 ps ahead of ck180, so a copy taken 750 ps later would land one 1 GHz state late. The copy therefore takes the inverted outputs, which are the next state of div2, and for div4 (which changes only every second state) the state that the source will reach on its next div4 edge. A 750 ps hand-over leaves 750 ps less a flop delay of setup and 250 ps plus a flop delay of hold. The worst hand-over margin is 387 ps at typical and 362 ps at fast, on the hold side (`doc/failures/demux-handover-margin.md`).

There is no reset. The master toggles from whatever state the operating point leaves, and the copies follow it, so all domains have their final phases within about 6 ns and no domain can hold a wrong phase. In the benches the words are checked from 16 ns on.

clk250 is div4b_90 through two inverters (8.4 µm nmos in the last), with 30 fF of wire estimate for the run across the eight demultiplexers. It rises with div4_90 falling. With this choice the data of all domains changes about 1.65 ns after a clk250 edge and is stable again about 1.65 ns before the next one, at every corner (`doc/failures/demux-retime-centering.md`). The outputs change 148 to 158 ps after clk250 rises at typical, and an output that keeps its value moves by less than 5 mV.

## Ports

`.subckt demux d div2 div2b div4 div4b clk250 o0 o1 o2 o3 vdd vss`

| Port | Direction | Meaning |
|---|---|---|
| d | in | slicer output (q), CMOS |
| div2, div2b | in | 500 MHz clock of the slicer's domain and its complement |
| div4, div4b | in | 250 MHz clock of the slicer's domain and its complement |
| clk250 | in | retiming clock, rising edge |
| o0..o3 | out | four consecutive bits, o0 the oldest, change just after clk250 rises |
| vdd, vss | supply | |

`.subckt divider ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90 div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd vss`

| Port | Direction | Meaning |
|---|---|---|
| ck0b, ck90b, ck180b, ck270b | in | buffered slicer clocks, 1 GHz, about 4 fF each |
| div2_N, div2b_N | out | 500 MHz clock of domain N and its complement, to that domain's demultiplexers |
| div4_N, div4b_N | out | 250 MHz clock of domain N and its complement |
| clk250 | out | retiming clock and clock of the logic |
| vdd, vss | supply | |

## Use in rx_top

These lines connect the eight slicer outputs and the four buffered clocks. The wire loads to the logic, 10 fF on each of dout0..23 and eout0..7 (for example `cwire_dout0 dout0 vss 10f`) and 30 fF on clk250, belong next to them. The logic's inputs add 5 fF per bit and 20 fF on clk250 where the lane deck loads the outputs.

```
xdiv ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd vss divider
xdm_u0 q_u0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout2 dout8 dout14 dout20 vdd vss demux
xdm_m0 q_m0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout1 dout7 dout13 dout19 vdd vss demux
xdm_l0 q_l0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout0 dout6 dout12 dout18 vdd vss demux
xdm_u180 q_u180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout5 dout11 dout17 dout23 vdd vss demux
xdm_m180 q_m180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout4 dout10 dout16 dout22 vdd vss demux
xdm_l180 q_l180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout3 dout9 dout15 dout21 vdd vss demux
xdm_e90 q_e90 div2_90 div2b_90 div4_90 div4b_90 clk250 eout0 eout2 eout4 eout6 vdd vss demux
xdm_e270 q_e270 div2_270 div2b_270 div4_270 div4b_270 clk250 eout1 eout3 eout5 eout7 vdd vss demux
```

## Bench

`benches/demux.sp` drives the eight slicer outputs through two-inverter drivers, each bit changing 300 ps after the rising edge of its buffered clock, and the four clocks from 50 Ω sources with 50 ps edges through two-inverter drivers with 30 fF of slicer load. Every output carries 15 fF and clk250 50 fF. The run is 60 ns long. From 16 ns on, every bit of every word is read 1 ns after each clk250 edge and again 0.2 ns before the next, and both must equal the driven bit. The word boundary is found from dout0 to dout2 alone, and the other 29 bits are then checked against it, so a domain in a wrong phase shows up as errors. Setup and hold are the shortest times between a clk250 edge and a change at the input of any retiming flop, both taken at half the supply, and the flops' own setup and hold times (up to about 60 ps and 20 ps at typical and slow) are not subtracted. The inner margin is the worst setup or hold at the first stage, the second stage, the hold latches and the divider hand-overs. Latency runs from the ck0 slicer clock edge of s0 to the clk250 edge after which the word is on dout, and the logic captures the word one clk250 period (8 UI) later.

The stimulus and the expected bits are not written in the deck. `build/bin/demuxgen --dir RUNDIR` writes them into the run folder (`demux_stimulus.spice` and `demux_expected.ctl`) with the project's PRBS and PWL code, and the deck includes both. The data slicers see Gray PAM4 of PRBS7 from seed 0x7f as thermometer codes (even symbols on the ck0 slicers, odd ones on ck180), and the edge slicers see PRBS9 from seed 0x1ff. To run the bench at one corner, from the project root:

```
build/bin/demuxgen --dir build/demux/typical
benches/run.sh benches/demux.sp typical build/demux/typical
```

Every timing figure comes from one table in the control block, with one row for each check. A row gives the group, the reference clock, its edge, the data node and the period of the reference. The data crossings are timed against the first reference edge after 16 ns, taken modulo the period, and interpolated between the 5 ps grid points. The log prints every row with its setup and hold, and each figure is the worst of its group. The table code is in `benches/demux_timing.ctl`, which the bench includes, and `tests/test_demux_table.cpp` runs the same file on pulse waveforms with known answers.

| Group | Rows | Reference edge | Figure |
|---|---|---|---|
| 1, slicer outputs (q) | 8 | own slicer clock, rising | demux_slicer_delay_ps (hold side only) |
| 2, retiming flop inputs | 32 | clk250, rising | demux_setup_margin_ps, demux_hold_margin_ps |
| 3, first stage (q) | 16 | div2 and div2b, rising | demux_first_stage_margin_ps |
| 4, second stage (`even`, `odd_held`) | 32 | div4 and div4b, rising | demux_second_stage_margin_ps |
| 5, hold latch inputs (`odd`, `c`, `d_early`) | 24 | div2 or div4, falling | demux_latch_margin_ps |
| 6, divider hand-overs | 6 | flop clock of the copy, rising | demux_handover_margin_ps |

The hold latches are timed on the falling edge because that is when they close. demux_inner_margin_ps is the worst of groups 3 to 6. The run fails if a row names an edge other than `rise` or `fall` or a group outside 1 to 6, if its reference has no such edge after 16 ns or does not repeat after the stated period within 20 ps, or if its data node does not change in the checked window. It also fails if a group has no row. A table without the edge column once hid the latch race, as the failure note "Inner margin of the generated bench missed the hold latches" explains.

`.param phase` moves the whole clock set, with its slicer data, against the start of the run, and `skew90`, `skew180` and `skew270` move one clock and its data against the others. Since clk250 and the divided clocks come from the same clocks as the data, moving the interpolator moves the retiming with them. The runs at a quarter and a half period confirm this, with the same margins to within about 10 ps.

## Results

All numbers are schematic-level simulations of `benches/demux.sp` with the generated stimulus, run from the project root with `benches/run.sh benches/demux.sp CORNER RUNDIR` after `demuxgen`.

| Figure | typical | slow_cold | fast | Target |
|---|---|---|---|---|
| demux_bit_errors | 0 | 0 | 0 | 0 |
| demux_bits_compared | 320 | 320 | 320 | |
| demux_setup_margin_ps | 1642 | 1659 | 1619 | ≥ 1000 |
| demux_hold_margin_ps | 1665 | 1653 | 1672 | ≥ 1000 |
| demux_inner_margin_ps | 118 | 162 | 92 | |
| demux_first_stage_margin_ps | 346 | 388 | 319 | |
| demux_second_stage_margin_ps | 655 | 572 | 713 | |
| demux_latch_margin_ps | 118 | 162 | 92 | |
| demux_handover_margin_ps | 389 | 423 | 363 | |
| demux_power_uw | 1368 | 1198 | 1482 | 3000 at typical |
| demux_latency_ui | 14.8 | 15.1 | 14.5 | 16 |
| demux_slicer_delay_ps (as driven) | 298 | 305 | 299 | 300 |
| demux_mosfets | 1044 | 1044 | 1044 | about 1500 |
| CPU time of the run (s) | 272 | 334 | 383 | |

The slow corner was not run with this bench. The earlier bench, with hand-written stimulus and checks (commit c4d8f55), gave at slow 0 bit errors of 320, 1667 ps of setup, 1663 ps of hold, an inner margin of 154 ps, 1311 µW and a latency of 15.1 UI. At typical its inner margin was 117 ps, against 118 ps here.

At every corner run, the worst inner row is the hold of the `c_hold` latch in the e90 demultiplexer (`xdm_e90.c` against div4_90 falling). At typical the first stage has 346 ps of setup (`q_e270` against div2_270) and 480 ps of hold, and the worst hand-over is the hold of the ck0 to ck270 copy, 389 ps. At slow_cold the worst hand-over moves to the setup of the ck180 to ck90 copy (423 ps).

Runs of the earlier hand-written bench with other settings:

| Setting | Corner | Errors | Setup (ps) | Hold (ps) | Inner (ps) | Worst hand-over (ps) |
|---|---|---|---|---|---|---|
| phase = 0.25 ns | typical | 0 of 320 | 1638 | 1667 | 117 | |
| phase = 0.5 ns | typical | 0 of 320 | 1648 | 1662 | 117 | |
| skew90 = +50 ps, skew180 = -50 ps, skew270 = +50 ps | fast | 0 of 320 | 1617 | 1623 | 90 | 311 |
| skew90 = -50 ps, skew180 = +50 ps, skew270 = -50 ps | fast | 0 of 320 | 1614 | 1726 | 92 | 285 |

The phase runs were made from copies of the bench with `.param phase` changed, and the skew runs likewise. The hand-over margins come from the waveforms of the skew runs, read outside the bench. These runs were not repeated with the generated bench.

## Not run

- Mismatch. The narrowest timing is the hold latch race, 92 ps at fast, and it was not simulated with mismatch.
- The real slicers and clock buffers. The bench uses inverter drivers with the specified delay and edges, and the slicer delay was held at 300 ps at every corner rather than the slicer's own.
- Clock duty-cycle error. The data is timed from the rising edges and the dividers from the falling edges, so a duty-cycle error moves the first-stage sampling point by the same amount. The first stage has 346 ps of setup and 480 ps of hold at typical.
- Supply noise, layout and extraction. The wire loads are estimates.
- Long runs. 60 ns gives ten compared words a run.
