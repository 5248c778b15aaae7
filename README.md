# Jaspra

Jaspra is a half-rate PAM4 receiver lane at 2 GBd (4 Gb/s) for card-to-card links, in SKY130 at 1.8 V ±5% from -40 to 125 °C. A 100 Ω termination feeds one source-degenerated CTLE, whose outputs (the eye nodes) go straight to six StrongARM data slicers at three thresholds and two edge slicers. A resistor-ladder DAC sets the outer thresholds, four CMOS interpolators place the sampling clocks in 64 steps, and a transistor 1:4 demultiplexer hands 32 bits at 250 MHz to the logic. The analog lane is hand-written SPICE on the PDK's devices.

```
 bench TX (PRBS7 Gray PAM4)        aggressors: PRBS9 far end, PRBS11 near end
      │                                  │
      └── coupled RLGC channel, 3 lanes, 10 dB at 1 GHz, 100 nF AC coupling
               │
   inp/inn ── esd (200 fF a pad) ── term (2 × 50 Ω to vcm) ── ctle ──► ep/en (eye nodes)
                                                  ▲                         │
                                   ctle_bias ─────┘  dac ──► vtp/vtn/vmid   ▼
                                   (iref 20 µA)              slicers: {+T, 0, -T} × {ck0, ck180}, edges at ck90, ck270
                                                                            │ SR latches
   ck0..ck270 (1 GHz) ──► pi_slice × 4 ──► clkbuf × 4 ──► slicers, demux ──► dout[23:0], eout[7:0], clk250
```

## Results

All figures come from `signoff run signoff/jaspra.toml` (the run that CI makes) on commit e7483c2, and the run on f1d538e gave the same figures, one lane of 200 symbols a corner, 127 of them compared. They are schematic-level ngspice simulations of the transistor lane with estimated wire loads (no block is drawn yet), and none comes from the model, which is not built yet.

| Row of the specification | Limit | typical | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| `lane_typical`: symbol errors, aggressors active | 0 | 0 | | | | met |
| `lane_corners`: symbol errors at every corner | 0 | 0 | 1 | 8 | 0 | open |
| `lane_symbols`: symbols compared | ≥ 127 | 127 | 127 | 127 | 127 | met |
| `eye`: worst of three vertical eyes | ≥ 40 mV | 24.0 | 28.7 | 6.5 | 32.7 | open |
| `energy`: analog blocks, clocks, demultiplexer | ≤ 9 pJ/bit | 4.26 | | | | met |
| `return_loss`: differential, 10 MHz to 1 GHz | ≥ 10 dB | 26.8 | 19.4 | 22.4 | 20.7 | met |

The three eyes at typical are 24.0 mV (upper), 56.4 mV (middle) and 45.7 mV (lower). The lane codes come from a written stand-in rule (`doc/lane.md`) until the logic trains them: interpolator code 4, 63, 60 and 8 and DAC code 15, 15, 17 and 15 at typical, slow, slow_cold and fast. The mean eye-node differential over the lead-in is below 0.01 mV at every corner (finding R6), and with `cal_en` asserted while data and both aggressors run, 0.06 mV peak-to-peak is left at the eye nodes at worst (finding R5).

A 20-symbol lane at slow, timed before the symbol count was fixed, took 273 CPU-seconds in the lane transient and 8 minutes for the whole bench. With 200 symbols the lane transient took 793, 704, 790 and 1,087 CPU-seconds at typical, slow, slow_cold and fast, about 210 s of which is netlist expansion, and the four corners ran in parallel in 20 to 32 minutes over three whole runs. The bench's time-out is 45 minutes.

The block figures below are not from the sign-off run. They come from the block benches, run at typical through `benches/run.sh` while the blocks were designed (schematic, estimated wire loads), except the channel figures, which `make channel` reproduces in every CI run.

| Block figure, typical | Value | Bench |
|---|---|---|
| channel loss, NEXT, FEXT at 1 GHz | 10.0 dB, -35.0 dB, -32.0 dB | `benches/channel_ac.sp` |
| channel pulse against the FFT of S21 | 0.03 mV worst difference | `benches/channel_pulse.sp`, `pulse_check` |
| CTLE DC gain, peaking at 1 GHz | -2.4 dB, 9.7 dB | `benches/ctle.sp` |
| slicer trim range, LSB, decision time | ±72.8 mV, 2.35 mV, 227 ps | `benches/slicer.sp` |
| DAC LSB, full scale | 14.0 mV, 435 mV | `benches/dac.sp` |
| interpolator step, INL, DNL | 15.6 ps, 0.19, 0.09 steps | `benches/pi.sp` |
| demultiplexer bit errors, retiming margin | 0 of 320, 1.64 ns | `benches/demux.sp` |

Each block note under `doc/blocks/` gives these at every corner, with what was not run.

The channel's loss and crosstalk are plotted in `doc/plots/channel_loss.png`, and the eye nodes of the typical lane, folded over two UI about the ck0 sampling edge with the three thresholds, in `doc/plots/lane_eye_typical.png` (from `rxbench lane` at typical on the same commit, schematic). The eye plot shows that the pulse-peak rule samples ahead of the eye centre, which costs eye height until the logic trains the interpolator code.

The lane was built from the transistor blocks directly. It was not first closed with behavioural blocks, so there is no `benches/behavioural/` lane.

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints after every run. The logic, the model, the layout of the `afe` cell, the OpenROAD flow, the IBIS-AMI views, the datasheet and the four planted faults are not built yet, so every row of the model, offset, logic and flow benches is open, and the stretch rows `lock_time` and `aggressor_cost` are not measured. The findings of the design review and what covers each are in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, are in `doc/failures/`.

## Ports of rx_top

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | pads |
| vdd, vss | supply | 1.8 V, one domain |
| ck0, ck90, ck180, ck270 | in | bench phases, 1 GHz CMOS |
| iref | in | bench reference current, 20 µA into the pin |
| pi_sel[4s+3:4s] | in | slice s: b270, b90, a180, a0. Input A is ph0 (a0) or ph180 (a180), input B is ph90 (b90) or ph270 (b270), exactly one of each pair high |
| pi_wt[16s+15:16s] | in | slice s: thermometer of the units that mix input B |
| dac_code[4:0] | in | outer threshold magnitude, vtp - vtn = code × LSB |
| trimN_5, trimN_4..trimN_0 | in | slicer N trim: sign, then magnitude (N = 0 to 7: u0, m0, l0, u180, m180, l180, e90, e270) |
| cal_en | in | steers the CTLE tails into the dummy pair |
| pd | in | powers down the CTLE, bias, DAC and interpolators; vcm and the termination stay on |
| dout[23:0], eout[7:0] | out | eight symbols a word, s0 the oldest: dout[3i+2], dout[3i+1], dout[3i] are the upper, middle and lower decisions of symbol i, and eout[i] is the edge between symbols i and i+1 |
| clk250 | out | word clock, the logic samples on its rising edge |

Slice s runs at code c + 16 s. Code c has quadrant q = c div 16 and fine step f = c mod 16: input A is ph0 in quadrants 0 and 3, input B is ph90 in quadrants 0 and 1, and f units mix B in even quadrants and 16 - f in odd ones. A quadrant change therefore switches only the input that carries no weight. `interpolator_controls` in `measure/lib/lane.cpp` is this map, with its tests.

## Sign-off

The project's sign-off is the `signoff` command that is installed on the machine (read `signoff help`). The project needs it, and it is not part of this repository. `signoff run signoff/jaspra.toml` runs the benches at the four corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make lane` | builds the programs and runs the transistor lane at typical, printing its results (about 18 CPU-minutes) |
| `make test` | builds and runs the unit tests of the measurement code |
| `make channel` | checks the channel's loss and crosstalk at 1 GHz and its pulse against the FFT of S21 |
| `signoff sim signoff/jaspra.toml lane --corner typical` | the same lane run inside the sign-off tool |
| `signoff run signoff/jaspra.toml` | the whole sign-off, every bench at every corner |

Both `make` commands need g++, make, ngspice 45 and the sky130A PDK under `$PDK_ROOT`. The plots in `doc/plots/` are redrawn by the scripts beside them, which need gnuplot (Debian's `gnuplot-nox`); CI does not draw them.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `rx_top` |
| `channel/` | the coupled RLGC channel and its pulse check |
| `benches/` | block benches, the return-loss deck and the bench runner |
| `measure/` | the measurement library: waveforms, eyes, PRBS, PAM4, transmitter PWL, ngspice logs |
| `tools/` | the bench programs (`rxbench`, `txgen`) |
| `model/` | the symbol-by-symbol model around the Verilated logic |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block notes, the design review, design failures and plots |
