# Jaspra PAM4 receiver

Jaspra is a half-rate PAM4 receiver lane at 2 GBd (4 Gb/s) for card-to-card links, in SKY130 at 1.8 V ±5% from -40 to 125 °C. The AC-coupled pads meet a 100 Ω termination and one source-degenerated CTLE, whose outputs (the eye nodes) feed six StrongARM data slicers at three thresholds and two edge slicers. Four CMOS phase interpolators place the sampling clocks and a 1:4 demultiplexer hands 32 decisions at 250 MHz to the logic (`rx_logic`). The logic recovers the clock with a bang-bang loop, calibrates the slicer offsets, trains the outer thresholds and delivers a 32-bit word at 125 MHz. The channel it was designed on is the project's own coupled RLGC model (10 dB of loss at 1 GHz, two aggressors at -35 dB NEXT and -32 dB FEXT), and no compliance with any standard is claimed.

## Features

- PAM4 at 2 GBd, sampled at half rate by clocks of 1 GHz
- 100 Ω on-chip termination with its own input common mode, for links with board AC coupling
- one-stage CTLE with its zero set by a MIM capacitor, drawn in Magic and simulated from its extraction
- six-bit capacitive offset trim on every slicer, calibrated at wake-up
- five-bit resistor-ladder threshold DAC, set by the logic at two thirds of the measured outer level
- sampling phase in 64 steps of 15.6 ps, tracked by a digital clock recovery loop with acquisition and tracking gains
- lock detector that stays low on a noise-only input
- wake-up sequence with a time-out and a status code for every step, and a register block for gains, time-outs, forced codes and read-back
- PRBS7 checker and thermometer-bubble counter
- 5.43 pJ/bit at typical (lane bench, clean-clone sign-off run of cb7f056, extracted afe)
- IBIS receiver file from ngspice runs of the pads, and an AMI library around the model that agrees with the transistor eye within 1.4 to 7.5%

## Block diagram

```
                             iref
                              │
  inp ── esd ──┐              ▼
               ├── afe: term (2 × 50 Ω to vcm), vcm, ctle_bias, ctle ──► ep/en ──► cm_window ──► cm_ok
  inn ── esd ──┘                                                           │
                                                                           ▼
  dac_code ──► dac ──► vtp, vtn, vmid ───────────────► 6 data slicers (+T, 0, -T) at ck0 and ck180
                                                       2 edge slicers (0) at ck90 and ck270
                                                                           │ SR latches
                                                                           ▼
                                                       demux 1:4 × 8 ──► dout[23:0], eout[7:0], clk250
  ck0..ck270 ──► pi_slice × 4 ──► clkbuf × 4 ──► clocks of the slicers and demux                   │
                    ▲                                                                              ▼
                    └──── pi_sel, pi_wt, dac_code, trims, cal_en ◄──────────────────────────── rx_logic
                                                                                                   │
                                                                                                   ▼
                                                                            word[31:0] at 125 MHz, lock, status, registers
```

The front end (`afe`) contains the termination, the centre tap `vcm`, the CTLE and its bias, and is the cell drawn in Magic. Every other cell of `rx_top` is a schematic. `rx_top` also contains the supply decoupling (40 pF undamped and 200 pF damped MOS capacitance).

## Pins

### rx_top

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | differential input pads, 200 fF a side with ESD, AC coupled on the board |
| vdd, vss | supply | 1.8 V, one domain for the analog blocks, clocks and demultiplexer |
| ck0, ck90, ck180, ck270 | in | four 1 GHz CMOS phases, 90° apart |
| iref | in | reference current, 20 µA into the pin |
| pi_sel[7:0] | in | pi_sel[2s] selects input A of slice s (0 for ph0, 1 for ph180) and pi_sel[2s+1] its input B (0 for ph90, 1 for ph270) |
| pi_wt[63:0] | in | pi_wt[16s+15:16s] is the thermometer of the units of slice s that mix input B |
| dac_code[4:0] | in | outer threshold magnitude, vtp - vtn = code × LSB |
| trimN_5, trimN_4..trimN_0 | in | trim of slicer N, sign then magnitude (N = 0 to 7 for u0, m0, l0, u180, m180, l180, e90, e270) |
| cal_en | in | steers the CTLE tails into the dummy pair for offset calibration |
| pd | in | powers down the CTLE, its bias, the DAC, the window comparator and the interpolators, while vcm and the termination stay on |
| dout[23:0] | out | dout[3i+2], dout[3i+1] and dout[3i] are the upper, middle and lower decisions of symbol i, eight symbols a word with s0 the oldest |
| eout[7:0] | out | eout[i] is the edge sample between symbols i and i+1 |
| clk250 | out | word clock, 250 MHz, taken by the logic on its rising edge |
| cm_ok | out | high while the eye-node common mode lies between 0.6 and 0.8 of vdd |

Slice s runs at code c + 16s, where c is slice 0's code (`pi_code` of the logic). The logic's encoder produces these controls, so `pi_sel` and `pi_wt` are connected straight from `rx_logic`.

### rx_logic

| Port | Dir | Meaning |
|---|---|---|
| clk250 | in | word clock from rx_top |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down from the chip, also clears the training side asynchronously |
| dout[23:0], eout[7:0] | in | decisions and edge samples from rx_top |
| cm_ok | in | from rx_top, synchronised inside |
| reg_addr[7:0], reg_write, reg_wdata[31:0] | in | register port, synchronous to clk250 |
| reg_rdata[31:0] | out | read data, one cycle after the address |
| pi_sel[7:0], pi_wt[63:0] | out | interpolator controls, registered |
| dac_code[4:0] | out | outer threshold magnitude, 0 during calibration |
| trim[47:0] | out | trim of slicer N in trim[6N+5:6N], sign then magnitude |
| cal_en | out | to rx_top |
| word[31:0], word_valid | out | 16 Gray-decoded symbols of two bits, the oldest in bits 31:30, valid every second cycle (125 MHz) |
| lock | out | result of the last complete lock window, in the locked state only |
| status[7:0], state[3:0] | out | sequencer status code and state |
| pi_code[5:0] | out | the interpolator code that pi_sel and pi_wt carry |

The logic never drives `pd`, because clk250 comes from the interpolators and would stop. Reset puts code 0's interpolator controls on every slice without a clock (pi_sel = 0xB4, pi_wt = 0xFFFF0000FFFF0000), so clk250 starts. The [logic note](logic.md) describes the decoder, the loop and the lock detector.

## Registers

The register block has an 8-bit word address and 32-bit data and is synchronous to clk250. A write takes effect on the edge where `reg_write` is high, and read data appears one cycle after the address. Unused addresses and bits read 0. `rst_n` returns every register to its reset value, and `pd` leaves them unchanged. Gains are in units of 2^-16 interpolator step.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 | 0 | restart the wake-up sequence (pulse, reads 0) |
| | | | 1 | 0 | hold the phase and the integral |
| | | | 2 | 0 | force the interpolator code to bits 13:8 |
| | | | 3 | 0 | force dac_code and the trims from FORCE_DAC and FORCE_TRIM (not during calibration) |
| | | | 4 | 0 | clear PRBS_ERRORS and BUBBLES (pulse, reads 0) |
| | | | 13:8 | 0 | forced interpolator code |
| 0x01 | FORCE_DAC | rw | 4:0 | 0 | forced dac_code |
| 0x02 | FORCE_TRIM_LOW | rw | 29:0 | 0 | forced trims of slicers 0 to 4 |
| 0x03 | FORCE_TRIM_HIGH | rw | 17:0 | 0 | forced trims of slicers 5 to 7 |
| 0x04 | ACQUIRE_KP | rw | 17:0 | 24576 | proportional gain in acquisition (3/8 step) |
| 0x05 | ACQUIRE_KI | rw | 15:0 | 256 | integral gain in acquisition (2^-8 step) |
| 0x06 | TRACK_KP | rw | 17:0 | 6144 | proportional gain in tracking (3/32 step) |
| 0x07 | TRACK_KI | rw | 15:0 | 16 | integral gain in tracking (2^-12 step) |
| 0x08 | POWER_UP_TIMEOUT | rw | 19:0 | 500000 | power-up time-out in cycles (2 ms) |
| 0x09 | ACQUIRE_CYCLES | rw | 15:0 | 512 | length of acquisition in cycles |
| 0x0A | SEARCH_DECISIONS | rw | 11:0 | 256 | decisions counted at each DAC code, a multiple of 8 |
| | | | 23:16 | 32 | settling cycles after each DAC code step (128 ns) |
| 0x0B | TRACK_CYCLES | rw | 15:0 | 256 | length of tracking before the lock window, in cycles |
| 0x0C | LOCK_TIMEOUT | rw | 19:0 | 8192 | lock-window time-out in cycles |
| 0x0F | SCRATCH | rw | 31:0 | 0 | free for software |
| 0x10 | STATUS | r | 7:0 | | status code |
| | | | 11:8 | | sequencer state |
| | | | 12 | | lock |
| | | | 13 | | PRBS7 checker in sync |
| | | | 14 | | cal_en |
| | | | 15 | | last lock window passed |
| | | | 23:16 | | calibration flags, one a slicer |
| 0x11 | PHASE | r | 21:0 | | phase accumulator, code in 21:16 |
| | | | 29:24 | | pi_code |
| 0x12 | INTEGRAL | r | 31:0 | | integral register, sign-extended |
| 0x13 | DAC | r | 4:0 | | dac_code |
| | | | 12:8 | | crossing code k of the threshold search |
| 0x14 | TRIM_LOW | r | 29:0 | | trims of slicers 0 to 4 |
| 0x15 | TRIM_HIGH | r | 17:0 | | trims of slicers 5 to 7 |
| 0x16 | LOCK_BALANCE | r | 13:0 | | late votes L of the last window |
| | | | 29:16 | | early votes E of the last window |
| 0x17 | LOCK_POSITIVE | r | 13:0 | | positive same-sign boundaries of the last window |
| | | | 29:16 | | edge misses on them |
| 0x18 | LOCK_NEGATIVE | r | 13:0 | | negative same-sign boundaries of the last window |
| | | | 29:16 | | edge misses on them |
| 0x19 | SEARCH | r | 11:0 | | count of upper-slicer ones at code k - 1 |
| | | | 27:16 | | count at code k |
| 0x1A | PRBS_ERRORS | r | 23:0 | | bit errors while the checker is in sync |
| 0x1B | BUBBLES | r | 23:0 | | thermometer codes that no level can give |
| 0x1C | LOCK_DECISIONS | r | 8:0 | | down decisions D of the last window |
| | | | 24:16 | | up decisions U of the last window |

The read-only registers show live values and have no reset value of their own. Slicers are numbered u0, m0, l0, u180, m180, l180, e90, e270 (0 to 7), each trim taking six bits, sign then magnitude, with slicer 0 in the lowest bits.

## Training sequence

The sequence starts on the first clk250 edges after both `rst_n` and `pd` are released. Each step shows its number in the low nibble of `status` and in `state`. A failed step records a code with bit 7 set (bit 6 too when a check failed rather than a time-out) and stops in the failed state, where the loop is frozen until a restart through CONTROL, a reset or pd. A cycle is one clk250 period of 4 ns.

| State | Step | Leaves when | Time-out or check | Status on failure | Starts at (model) |
|---|---|---|---|---|---|
| 1 | power-up, waiting for cm_ok | cm_ok, synchronised, high for 64 consecutive cycles | POWER_UP_TIMEOUT, 500,000 cycles (2 ms) | 0x81 | 0.01 µs |
| 2 | offset calibration of all eight slicers, cal_en high and dac_code 0, six successive-approximation steps of 64 decisions | about 150 cycles | 1023 cycles (4.1 µs), or a slicer at trim magnitude 31 still reading below 16 or above 48 ones of 64 | 0x82, or 0xC2 for a flagged slicer | 0.37 µs |
| 3 | acquisition on every sign change, acquisition gains, integral cleared | ACQUIRE_CYCLES (512, 2.05 µs) | fewer sign changes than cycles | 0xC3 | 0.98 µs |
| 4 | threshold search, dac_code swept up from 0 while the loop keeps acquiring | code set at 2L/3 from the interpolated 1/8 crossing | no code falls below 1/8, or 32,767 cycles (131 µs) | 0x84 | 3.03 µs |
| 5 | tracking on symmetric transitions, tracking gains | TRACK_CYCLES (256, 1.02 µs) | | | 8.10 µs |
| 6 | lock window, lock detector restarted | first window of 1024 cycles that passes | LOCK_TIMEOUT (8192 cycles, 32.8 µs) | 0x86 | 9.13 µs |
| 7 | locked, `lock` follows each complete window | | | | 13.24 µs |
| 15 | failed | restart, reset or pd | | | |

The last column is the model's training trace at typical on commit 7eaee41, with schematic block parameters and cm_ok high 100 ns after pd is released ([training trace](plots/training_trace.png)). In the clean-clone sign-off run of cb7f056 the model locked 13.8 to 14.6 µs after the release of pd (row `lock_time` below).

A wake-up after pd always starts again from the power-up step, because pd clears the sequencer, lock, status, the calibration, the threshold search and the lock detector asynchronously. The register block, the phase, the interpolator controls, dac_code and the trims keep their values under pd.

### Cold start

From cold, the two 100 nF board coupling capacitors charge through the centre tap's 1.4 kΩ with a time constant of 0.29 ms, so the input common mode needs about 1 ms to settle. The power-up time-out therefore defaults to 2 ms, and vcm and the termination stay powered under pd so that the capacitors stay charged. A warm wake-up passes power-up in well under 1 µs, since cm_ok rises 45 to 61 ns after pd is released (cm_window bench, schematic) and the logic then counts 64 cycles. The time-out counts clk250 cycles, so it holds 2 ms only with the 1 GHz phases running. A POWER_UP_TIMEOUT much below 1 ms will end a cold start with status 0x81.

## Specification

The rows are those of the specification, in the order of its locked limits, with every corner at which the sign-off runs them. The corners are typical (tt, 1.8 V, 25 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high), slow_cold (ss, 1.71 V, -40 °C, high) and fast (ff, 1.89 V, -40 °C, low). In the column "From", "extracted afe" means transistors in ngspice with the afe taken from the sign-off's extraction of its layout and every other cell from its schematic with estimated wire loads. "Model" means the symbol-by-symbol model around the Verilated logic, with parameters from block benches that the same bench runs at the same corner on the same netlists. "RTL" is the logic bench around a model lane with stated parameters, and "routed logic" is the OpenROAD flow. A row that compares two views names both. The logic and flow rows have no analog corner, and the sign-off files them under typical. The sign-off's own files mark these rows "schematic" because the configuration is of kind models, although its benches simulate the afe's extraction, so the table does not copy that mark. A stretch row is printed with its outcome and gates nothing.

The table between the two marker comments is written by `build/bin/datasheet` from the run's `spec/values.csv` and `spec/table.md`, run from the project root after a whole sign-off run, for example `build/bin/datasheet build/signoff/jaspra "clean-clone sign-off run of cb7f056" doc/datasheet.md`.

<!-- rows: generated by build/bin/datasheet from the sign-off run; do not edit -->

| Row | Limit | typical | slow | slow_cold | fast | From | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 symbols in error, aggressors active, codes from the logic on the model (`lane_typical`) | ≤ 0 | 0 | | | | extracted afe | met |
| PRBS7 symbols in error at every corner, aggressors active, codes from the logic on the model (`lane_corners`) | ≤ 0 | 0 | 0 | 0 | 0 | extracted afe | met |
| symbols compared with those sent (`lane_symbols`) | ≥ 127 | 127 | 127 | 127 | 127 | extracted afe | met |
| worst of three vertical eyes at the slicer inputs, differential, aggressors active, extracted CTLE once drawn (`eye`) | ≥ 40 mV | 61.8 | 62.9 | 59.4 | 52.8 | extracted afe | met |
| analog blocks and clock buffers (`energy`) | ≤ 9 pJ/bit | 5.43 | | | | extracted afe | met |
| model eye height against the transistor eye, same symbols and codes (`model_agreement`) | ≤ 20% | 2.64 | 8.26 | 4.22 | 0.26 | model and extracted afe | met |
| eye height of the AMI library, run by pyibis-ami on the lane's channel, symbols, trained codes and aggressor delay, against the transistor eye (`ami_agreement`) | ≤ 20% | 7.49 | 6.05 | 1.37 | 3.54 | AMI library and extracted afe | met |
| largest slicer offset after trim, over every slicer of each mismatch sample (`offset`) | ≤ 10 mV | 4.97, worst of 20 samples (sample 4) | | | | extracted afe | met |
| offset that the capacitive trim cancels, smaller of the two signs (`trim_range`) | ≥ 40 mV | 65.7 | 54.5 | 42.3 | 77.6 | extracted afe | met |
| differential return loss at the pad, worst point from 10 MHz to 1 GHz (`return_loss`) | ≥ 10 dB | 24.4 | 19.2 | 21.6 | 20.0 | extracted afe | met |
| symbol errors at +300 and -300 ppm, after lock (`ppm_errors`) | ≤ 0 | 0 | 0 | 0 | 0 | model | met |
| lock losses at +300 and -300 ppm (`ppm_lock`) | ≤ 0 | 0 | 0 | 0 | 0 | model | met |
| symbols simulated at each sign of the offset (`ppm_symbols`) | ≥ 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 | model | met |
| jitter-transfer peaking at 0.1 UIpp, both loop delays (`jtf_peaking`) | ≤ 1 dB | 0 | 0.106 | 0 | 0.331 | model | met |
| noise-free limit cycle, peak, in interpolator steps (`limit_cycle`) | ≤ 2 | 0.5 | 0.5 | 0.5 | 0.5 | model | met |
| lock asserted on a noise-only input (`false_lock`) | ≤ 0 | 0 | 0 | 0 | 0 | model | met |
| lock and adaptation after wake-up (`lock_time`, stretch) | ≤ 20 µs | 13.8 | 13.8 | 14.6 | 13.8 | model | printed, met |
| eye height lost to the aggressors (`aggressor_cost`, stretch) | ≤ 15% | 53.2 | 47.4 | 59.2 | 53.4 | model | printed, missed |
| failed checks of the self-checking bench around the model (`logic_bench`) | ≤ 0 | 0 | | | | RTL | met |
| checks that the bench made (`logic_checks`) | ≥ 1 | 263 | | | | RTL | met |
| outputs unknown after reset in Icarus (`logic_reset`) | ≤ 0 | 0 | | | | RTL | met |
| worst setup slack of the routed logic, slow and fast corners (`flow_setup`) | ≥ 0 ns | -6.07 | | | | routed logic | missed |
| worst hold slack of the routed logic, slow and fast corners (`flow_hold`) | ≥ 0 ns | 0.0565 | | | | routed logic | met |
| detailed-routing violations of the logic (`flow_violations`) | ≤ 0 | 0 | | | | routed logic | met |

Every figure in this table comes from the clean-clone sign-off run of cb7f056. A blank cell is a corner at which the row is not run.

<!-- end of rows -->

The transistor lane compares 127 PRBS7 symbols at each corner, after a run-in of each transmitter's pattern and with both aggressors at the worst alignment that the model finds. The devices of ngspice are silent in transient, so the lane shows that the data path carries data at each corner and gives a count of symbols compared, never an error rate. Error counts from the model are estimates under its stated noise and jitter: CTLE output noise from `.noise` (0.50 to 0.60 mV rms over the corners in this run), 1 mV rms of slicer noise, 2 ps rms of random jitter, and the slicer and CTLE offsets of the [model note](model.md), section "Stated noise, jitter and offsets". Under those assumptions, no error in 10^6 symbols at each sign of the ±300 ppm offset bounds the symbol error rate below about 3 × 10^-6 at 95% confidence.

The run's verdict was SIGNOFF OPEN, with one open row. Row `flow_setup` is missed: the routed logic misses setup by 6.07 ns at the slow Liberty corner, and the RTL needs a pipeline stage in its loop filter, PRBS checker, threshold search and counters (flow note). It stands in the pending list (`signoff/pending`). The stretch row `aggressor_cost` is missed at every corner (47.4 to 59.2% against 15%). It gates nothing, and the eye that the aggressors leave is held by row `eye`. The drawn afe passed its own configuration (`signoff/afe.toml`, SIGNOFF PASS) in the same clean-clone run, with no DRC error, an LVS match and a return loss of 19.4 dB or better at every corner on its extraction. All three planted faults of `signoff/jaspra.toml` and the layout fault of `signoff/afe.toml` were caught.

## Power

| Corner | Supply current (mA) | Energy (pJ/bit) | Power at 4 Gb/s (mW) |
|---|---|---|---|
| typical | 11.5 | 5.43 | 21.7 |
| slow | 10.8 | 4.85 | 19.4 |
| slow_cold | 10.1 | 4.54 | 18.2 |
| fast | 13.4 | 6.61 | 26.4 |

These come from bench `lane` of the clean-clone sign-off run of cb7f056 (extracted afe), over the compared symbols with data and both aggressors running. The supply current is the mean current drawn from the 1.8 V supply over those symbols. The energy counts every current that enters `rx_top` (the supply, the charge that the four clock phases put into the interpolator inputs, and iref), so it covers the demultiplexer as well as the analog blocks and clock buffers. The specification bounds it at 9 pJ/bit at typical.

No run has measured the split between blocks. The architecture budgets 6 mW for the CTLE and its bias, 2 mW for the slicers, 0.5 mW for the DAC, 6 mW for the interpolators, 5 mW for the clock buffers, 3 mW for the demultiplexer and 0.5 mW for vcm. These lines add up to 23 mW, within its total of 24 mW (6 pJ/bit), and they are a budget, not a measurement. The block notes give schematic bench figures for some blocks at typical, among them 3.7 mW for the eight slicers and about 7.5 mW for the four interpolator slices, both above their lines.

## Plots

| Plot | What it shows | Source |
|---|---|---|
| [channel_loss.png](plots/channel_loss.png) | insertion loss of the victim with NEXT and FEXT from the aggressors, 10 MHz to 4 GHz | channel bench at typical, which `make channel` checks in every CI run (channel model) |
| [lane_eye_typical.png](plots/lane_eye_typical.png), [lane_eye_slow.png](plots/lane_eye_slow.png) | eye-node waveforms folded on the ck0 sampling edge, with the trained thresholds | bench `lane` of the clean-clone sign-off run of c8610fa at typical and slow (extracted afe) |
| [lane_margin_scan_slow.png](plots/lane_margin_scan_slow.png) | the three eyes and six threshold margins with the data-slicer clocks moved by up to 16 steps either way | bench `lane` of the same run at slow (extracted afe) |
| [margin_scan.png](plots/margin_scan.png) | worst eye against sampling phase, noise free and less 4.9 σ of noise and jitter, aggressors quiet and at their worst delay | model at typical on commit 7eaee41 (schematic block parameters) |
| [training_trace.png](plots/training_trace.png) | interpolator and DAC codes, trims, state, cal_en and lock from the release of pd | model at typical on commit 7eaee41 (schematic block parameters) |
| [afe_layout.png](plots/afe_layout.png) | the drawn afe, 194.1 × 272.5 µm | layout of commit fdb647a |

The run of cb7f056 changed no deck of the lane transient against that of c8610fa and gave the same eyes, errors and agreement at every corner, so the lane plots stand for both. The [plots' README](plots/README.md) gives the scripts that redraw them.

## IBIS and AMI models

The IBIS file `ibis/jaspra.ibs` describes the pads for board simulation: one `Input` model for both pads, clamp tables from DC sweeps of each pad from -1.8 to 3.6 V with the afe's centre tap held at its bias, C_comp from AC at 1 GHz, a `[Diff Pin]` pair and the `[Algorithmic Model]` below. The termination sits in `[GND Clamp]` alone. The typ, min and max columns of the tables come from the typical, slow and fast corners, on the drawn afe's extraction. `make ibis` writes the file again in every CI run and fails unless it is the committed one, and `make ibis-test` reads it back with pyibis-ami's parser and compares the return loss that it implies with bench `rl` at the same corner ([IBIS note](ibis.md)).

| Corner | Ohms a side | C_comp | Return loss from the file | Bench `rl` | Difference |
|---|---|---|---|---|---|
| typical | 50.04 | 386.2 fF | 24.35 dB | 24.37 dB | -0.01 dB |
| slow | 59.58 | 421.4 fF | 18.94 dB | 19.23 dB | -0.29 dB |
| fast | 42.00 | 348.5 fF | 19.99 dB | 19.95 dB | +0.03 dB |

These come from `make ibis-test` in the clean-clone CI run of cb7f056 (extracted afe), whose bar is 0.5 dB.

The AMI library (`jaspra_ami.so`, parameter file `jaspra.ami`) is the model behind the pads: the host's waveform passes through the CTLE's response measured on the transistors at one corner, and the slicers, the DAC, the interpolators and the Verilated logic act on the result. Init refuses a corner file measured at another corner. Given the trained codes it replays them, and with none it calibrates, searches and locks by itself ([AMI note](ami.md)). Bench `lane` runs it through pyibis-ami on the lane's own channel at the pads, symbols, codes, aggressor delay and pattern offsets, and compares its eye with the transistor eye (row `ami_agreement`) and with the model's.

| Figure, clean-clone sign-off run of cb7f056 | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| AMI eye (mV) | 66.5 | 59.1 | 60.2 | 54.7 |
| transistor eye, extracted afe (mV) | 61.8 | 62.9 | 59.4 | 52.8 |
| AMI against the transistors (%) | 7.49 | 6.05 | 1.37 | 3.54 |
| AMI against the model on the same symbols (%) | 4.73 | 2.41 | 5.85 | 3.81 |
| AMI eye at aggressor offsets (0, 0) (mV) | 94.6 | 109.3 | 93.7 | 95.0 |
| lock on 48 µs of PRBS7, self-trained (µs) | 13.77 | 13.77 | 14.30 | 13.50 |
| dwell code, self-trained, and the model's code | 49, 49 | 12, 12 | 10, 10 | 53, 53 |

## Logic implementation

The logic goes through the PDK's stock OpenROAD flow on sky130hd by one short script and is judged by rows `flow_setup`, `flow_hold` and `flow_violations` ([flow note](flow.md)). In the clean-clone sign-off run of cb7f056 the routed logic has 15,278 cells (114,833 µm² of cells in a 262,512 µm² core) and no routing violation, and it meets hold at both corners (0.18 ns at slow, 0.06 ns at fast) and setup at the fast corner (0.62 ns). It misses setup at the slow corner (ss, 100 °C, 1.60 V, 5% derate) by 6.07 ns, so the logic as written closes timing at about 10 ns there against the 4 ns of clk250, and it is not ready for a chip until its long paths are pipelined.
