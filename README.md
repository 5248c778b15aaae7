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

Every figure below names the run that made it. All of them are schematic-level ngspice simulations of the transistor lane (no block is drawn yet); none comes from the model, which is not built yet.

RESULTS_TABLE

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints after every run.

## Sign-off

The project's sign-off is the `signoff` command that is installed on the machine (read `signoff help`). The project needs it, and it is not part of this repository. `signoff run signoff/jaspra.toml` runs the benches at the four corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make lane` | builds the programs and runs the transistor lane at typical, printing its results (about LANE_MINUTES CPU-minutes) |
| `make test` | builds and runs the unit tests of the measurement code |
| `signoff sim signoff/jaspra.toml lane --corner typical` | the same lane run inside the sign-off tool |
| `signoff run signoff/jaspra.toml` | the whole sign-off, every bench at every corner |

Both `make` commands need g++, make, ngspice 45 and the sky130A PDK under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `rx_top` |
| `channel/` | the coupled RLGC channel and its pulse check |
| `benches/` | block benches, the return-loss deck and the bench runner |
| `model/` | the measurement library and the lane bench program (`rxbench`) |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block notes, the design review, design failures and plots |
