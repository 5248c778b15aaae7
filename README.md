# Jaspra

Jaspra is a half-rate PAM4 receiver lane at 2 GBd (4 Gb/s) for card-to-card links, in SKY130 at 1.8 V ±5% from -40 to 125 °C. A 100 Ω termination feeds one source-degenerated CTLE, whose outputs (the eye nodes) go straight to six StrongARM data slicers at three thresholds and two edge slicers. A resistor-ladder DAC sets the outer thresholds, four CMOS interpolators place the sampling clocks in 64 steps, and a transistor 1:4 demultiplexer hands 32 bits at 250 MHz to the logic. The logic (`rx_logic`, SystemVerilog) decodes the words, recovers the clock with a bang-bang tracking loop, calibrates the slicer offsets, searches the outer level and sets the thresholds, and checks PRBS7. The analog lane is hand-written SPICE on the PDK's devices. Its front end (`afe`: termination, centre tap, CTLE and bias) is drawn in Magic from the kit's generators, and every bench simulates its extraction. A symbol-by-symbol C++ model clocks the Verilated logic with parameters that block benches measure at each corner.

```
 bench TX (PRBS7 Gray PAM4)        aggressors: PRBS9 far end, PRBS11 near end
      │                                  │
      └── coupled RLGC channel, 3 lanes, 10 dB at 1 GHz, 100 nF AC coupling
               │                                 package (2 × 1 nH, 0.1 Ω a supply) ── decap (40 pF + 200 pF damped)
   inp/inn ── esd (200 fF a pad) ── term (2 × 50 Ω to vcm) ── ctle ──► ep/en (eye nodes) ──► cm_window ──► cm_ok
                                                  ▲                         │
                                   ctle_bias ─────┘  dac ──► vtp/vtn/vmid   ▼
                                   (iref 20 µA)              slicers: {+T, 0, -T} × {ck0, ck180}, edges at ck90, ck270
                                                                            │ SR latches
   ck0..ck270 (1 GHz) ──► pi_slice × 4 ──► clkbuf × 4 ──► slicers, demux ──► dout[23:0], eout[7:0], clk250
                          ▲ pi_sel, pi_wt, dac_code, trims, cal_en                                  │
                          └──────────────────────────────── rx_logic ◄────────────────────────────────┘
                                                             (word[31:0] at 125 MHz, lock, status, registers)
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit cb7f056 with an empty HOME (`signoff run` on both configurations, every bench at every corner), on an otherwise idle 8-core machine. Its lane decks are those of c8610fa, whose clean-clone run gave the same lane figures at every corner. The front end (`afe`) is simulated from signoff's extraction of its drawn layout (capacitance only), and every other cell from its schematic with estimated wire loads, so the lane figures are marked "extracted afe". The model figures come from the symbol-by-symbol model, with parameters from block benches that each bench runs itself at the same corner on the same netlists, and the stated noise and jitter of `doc/model.md` (CTLE noise from `.noise`, 1 mV rms of slicer noise, 2 ps rms of jitter). The lane carries 127 PRBS7 symbols at the codes that the logic trained on the model, with both aggressors at the worst alignment that the model found for those symbols: the delay and the symbol of each aggressor's pattern that is sent with the victim's first, searched over every window that a link which never stops meets (lane note, step 3). Each transmitter sends a run-in ahead of them, the symbols of its pattern that come before the compared window, so that the first compared symbols carry all of their ISI and crosstalk (lane note, step 6). Every symbol after the run-in is compared. That shows that the data path carries data at the corner and proves no error rate. `signoff/afe.toml` ended SIGNOFF PASS: no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match, and `afe_return_loss` of 24.4, 19.4, 21.8 and 19.8 dB at typical, slow, slow_cold and fast on the extracted afe. `signoff/jaspra.toml` ended SIGNOFF OPEN (exit 0): every row below was met except `flow_setup`, which stands in `signoff/pending`. All four planted faults were caught at every corner of their rows. The same CI run regenerated `ibis/jaspra.ibs` byte for byte and held its return loss within 0.3 dB of bench `rl` (IBIS note), and ran the AMI library's tests through pyibis-ami (AMI note).

| Row of the specification | Limit | typical | slow | slow_cold | fast | From | Status |
|---|---|---|---|---|---|---|---|
| `lane_typical`: symbol errors, aggressors active | 0 | 0 | | | | extracted afe | met |
| `lane_corners`: symbol errors at every corner | 0 | 0 | 0 | 0 | 0 | extracted afe | met |
| `lane_symbols`: symbols compared | ≥ 127 | 127 | 127 | 127 | 127 | extracted afe | met |
| `eye`: worst of three vertical eyes, at the worst aggressor alignment | ≥ 40 mV | 61.8 | 62.9 | 59.4 | 52.8 | extracted afe | met |
| model eye on the same symbols and alignment | | 63.5 | 57.7 | 56.9 | 52.7 | model, extracted afe | |
| model eye over 4,094 symbols at the worst delay (`eye_aggressors_mv`) | | 67.3 | 74.5 | 58.7 | 63.7 | model, extracted afe | |
| `energy`: analog blocks, clocks, demultiplexer | ≤ 9 pJ/bit | 5.43 | | | | extracted afe | met |
| `model_agreement`: model eye against transistor eye | ≤ 20% | 2.64 | 8.26 | 4.22 | 0.26 | model and extracted afe | met |
| `ami_agreement`: AMI eye against transistor eye | ≤ 20% | 7.49 | 6.05 | 1.37 | 3.54 | AMI library and extracted afe | met |
| AMI eye on the same symbols, codes and alignment | | 66.5 | 59.1 | 60.2 | 54.7 | AMI library, extracted afe | |
| `return_loss`: differential, 10 MHz to 1 GHz | ≥ 10 dB | 24.4 | 19.2 | 21.6 | 20.0 | extracted afe | met |
| `offset`: residual after trim, 20 mismatch samples | ≤ 10 mV | 4.97 | | | | extracted afe | met |
| `trim_range`: smaller sign, eight slicers | ≥ 40 mV | 65.7 | 54.5 | 42.3 | 77.6 | extracted afe | met |
| `ppm_errors`: ±300 ppm, 10^6 symbols each | 0 | 0 | 0 | 0 | 0 | model | met |
| `ppm_lock`: lock losses at ±300 ppm | 0 | 0 | 0 | 0 | 0 | model | met |
| `ppm_symbols`: symbols at each sign | ≥ 10^6 | 10^6 | 10^6 | 10^6 | 10^6 | model | met |
| `jtf_peaking`: 0.1 UIpp, both delays | ≤ 1 dB | 0.00 | 0.11 | 0.00 | 0.33 | model | met |
| `limit_cycle`: noise-free, peak | ≤ 2 steps | 0.5 | 0.5 | 0.5 | 0.5 | model | met |
| `false_lock`: lock on a noise-only input | 0 | 0 | 0 | 0 | 0 | model | met |
| `lock_time` (stretch): from the release of pd | ≤ 20 µs | 13.8 | 13.8 | 14.6 | 13.8 | model | printed |
| `aggressor_cost` (stretch): eye lost to the aggressors | ≤ 15% | 53.2 | 47.4 | 59.2 | 53.4 | model | printed |
| `logic_bench`, `logic_checks`, `logic_reset` | 0, ≥ 1, 0 | 0, 263, 0 | | | | RTL on a stated model lane | met |
| `flow_setup`: worst setup slack, slow and fast Liberty, 5% derate | ≥ 0 ns | -6.07 | | | | routed logic | missed |
| `flow_hold`: worst hold slack | ≥ 0 ns | 0.056 | | | | routed logic | met |
| `flow_violations`: detailed-routing violations | 0 | 0 | | | | routed logic | met |

The three eyes of the lane are 117.2, 113.6 and 61.8 mV (upper, middle, lower) at typical, 124.7, 62.9 and 91.1 mV at slow, 59.4, 99.0 and 136.1 mV at slow_cold and 52.8, 101.9 and 95.7 mV at fast. The worst alignments are 257.8 ps with the far-end aggressor from symbol 478 and the near-end one from symbol 442 at typical, 289.1 ps, 56 and 1,196 at slow, 257.8 ps, 204 and 612 at slow_cold and 242.2 ps, 32 and 743 at fast. The worst eye is set by compared symbols 78 and 2 at typical (lower eye), 12 and 99 at slow (middle), 23 and 30 at slow_cold (upper) and 10 and 26 at fast (upper), the same symbols in the model's eye, and with the run-in each of them carries the full tails of the symbols before it. The supply ripple at `rx_top` is 14.0 to 17.3 mV through the package (case T6), and the energy is 4.54 to 6.61 pJ/bit over the corners. With `cal_en` asserted while data and both aggressors run, the eye-node differential is 1.42 to 1.51 mV peak to peak (case R5), against at most 0.06 mV on the schematic: in calibration the off cascodes no longer isolate the eye nodes alone, because each drawn eye node couples about 12 fF more to the signal-pair drain of its own half than to that of the other half, and the pair's drains carry the pads' edges through its gate-drain capacitance. That is under one trim step (2.4 mV) and rides on 64 decisions a calibration step. The model trained with no lock loss at any corner.

The run-in moved the eyes by -4.7 to +1.8 mV against the run of 55d0766, whose transmitters were silent until the first compared symbol: 66.5, 61.1, 59.8 and 51.1 mV, with model eyes of 64.7, 56.8, 56.9 and 51.1 mV and 0.05 to 7.08% agreement. The layout moved the figures before that, and three attempts are in the front-end note (section Layout) and its failure notes. The schematic before the layout (clean-clone run of 181f129) gave transistor eyes of 71.5, 52.9, 64.7 and 49.6 mV, model eyes of 70.7, 49.0, 62.5 and 49.4 mV, 1.01 to 7.47% agreement, a residual offset of 5.42 mV and return loss of 24.7, 19.3, 21.8 and 20.1 dB. The first committed draw (3701b24), with 5 µm fingers in another model bin than the schematic's devices, gave model eyes of 50.3, 49.8, 38.4 and 54.3 mV, and the next (eab4910), with 10 µm fingers and the plates not yet set on the extraction, 64.2, 32.1, 56.4 and 56.7 mV (`signoff sim` of bench `lane`, stopped after training, extracted afe). The plates and CS of the present draw are set so that the extracted CTLE follows the schematic's gain from before the layout within 0.3 dB up to 4 GHz.

In the runs of d8b1313 and dcd7436, on the schematic, the lane at slow_cold made one error, from the outer slicers' threshold gain in the lane, which the model now takes from an in-place transient of the front end, the DAC and the eight clocked slicers (`doc/failures/lane-slow-cold-upper-slicer.md`). The gains in place are 1.046, 1.072, 0.992 and 1.046 at typical, slow, slow_cold and fast in this run.

The AMI library, run by pyibis-ami inside bench `lane` on the lane's own channel at the pads, symbols, codes, aggressor delay and both pattern offsets, gives an eye 1.37 to 7.49% from the transistors and 2.41 to 5.85% from the model on the same symbols. At aggressor offsets (0, 0) its eye is 93.7 to 109.3 mV, and on 48 µs of PRBS7 with noise it trains itself, locks 13.50 to 14.30 µs in and dwells at the model's code at every corner (AMI note, `doc/ami.md`). The routed logic has 15,278 cells and no routing violation and meets hold at both corners and setup at the fast one, but it misses setup by 6.07 ns at the slow Liberty corner. The fix is a pipeline stage in the RTL, which is not made yet (flow note, `doc/flow.md`, and `doc/failures/flow-slow-corner-setup.md`).

## CPU time

Every bench now runs its own block decks in its own folder, and nothing keeps simulation results between runs, so bench `model` and its planted fault simulate the blocks again at every corner. The deck cache that let bench `model` read bench `lane`'s block runs is gone (`doc/failures/lane-shared-block-runs.md`). To pay for that, the interpolator units have numeric sizes, the pulse runs start their steps 7 ns earlier and the victim-only run that places the clocks is a third as long, the interpolator bench runs only four codes of quadrants 2 and 3 and takes the rest from their mirror in quadrants 0 and 1, and the lane's lead-in went from 10 to 6 ns (its quiet part is 4 ns now, before the run-in). Each bench's block decks run on two threads, the interpolator deck beside the others.

| CPU-seconds, or as stated | 460af3e, with the deck cache | eb68628, with the deck cache | 8513c7c | dcd7436 | 181f129 | 55d0766, extracted afe | c8610fa, run-in and threshold window | cb7f056, the AMI views and the flow, this tree |
|---|---|---|---|---|---|---|---|---|
| machine | 8 cores, otherwise idle | 8 slower cores | 8 cores (AMD EPYC, KVM), one or two other simulations beside the run for most of it | the same machine, one other simulation for the first 35 minutes | 8 cores, otherwise idle | 8 cores, otherwise idle | 8 cores, otherwise idle | 8 cores, otherwise idle |
| bench `lane`, block decks a corner | 291 to 338 | not recorded | 577 to 683 | 547 to 608 | 429 to 496, with the threshold transient | 817 to 950 | 478 to 568 | 453 to 517, with the CTLE's pad-driven pulse |
| of them the interpolator bench | 106 to 122 | not recorded | 271 to 295 | 190 to 222 | 93 to 99 | 138 to 149 | 112 to 123 | 78 to 90 |
| of them the clock-load bench | 44 to 58 | not recorded | 88 to 104 | 74 to 97 | 41 to 52 | 63 to 81 | 41 to 47 | 33 to 41 |
| of them the two pulse runs | not recorded | not recorded | 145 to 154 | 159 to 166, with the victim's pulse 17 ns long | 91 to 95 | 215 to 230 | 162 to 177 | 201 to 212, with the pad-driven CTLE run as the third |
| of them the in-place threshold transient | | | | | 165 to 192 | 307 to 362 | 107 to 128, the window only | 86 to 106 |
| bench `lane`, alignment search, every round | | | | 26.8 to 38.7 | 11.1 to 15.5 | 9.7 to 17.1 | 7.5 to 12.7 | 6.8 to 9.6 |
| bench `lane`, calibration check | 47 to 61 | not recorded | 102 to 127 | 105 to 120 | 63 to 76 | 132 to 138 | 63 to 80 | 54 to 70 |
| bench `lane`, lane transient | 998 to 1,279 | 1,924 to over 2,400 | 1,657 to 1,962 | 1,507 to 1,975 | 1,034 to 1,390 | 1,409 to 1,855 | 1,261 to 1,589, with the run-in | 1,039 to 1,363 |
| bench `model`, block decks a corner | 0, read from the cache | 0, read from the cache | 607 to 723 | 488 to 600 | 506 to 594 | 783 to 967 | 457 to 541 | 359 to 432 |
| bench `offset`, a mismatch sample | 23.3 to 31.9 | not recorded | 60.1 to 77.7 | 51.8 to 64.1 | 24.8 to 35.9 | 75.0 to 97.9 | 47.3 to 72.0 | 39.1 to 54.1 |
| bench `model` under fault `dac_segment_length`, block decks a corner | cache partly shared (fault `ctle_cs_size`) | cache partly shared | 393 to 451 | 446 to 553 | 322 to 432 | 581 to 697 | 237 to 288 | 262 to 352 |
| sign-off rows, wall time | 28 minutes | 59 minutes | 49.5 minutes | 46.6 minutes | 32.8 minutes | 48.6 minutes | 36.8 minutes | 41.5 minutes, the flow's 30.1 beside the lanes |
| planted faults, wall time | 9.9 minutes | 19 minutes | 9.0 minutes | 13.0 minutes | 7.7 minutes | 12.7 minutes | 5.1 minutes | 6.6 minutes |
| whole `.ci/run`, wall time | 39.6 minutes | 83 minutes | 62.2 minutes | 63.0 minutes | 43.0 minutes | 64.5 minutes | 44.6 minutes | 52.6 minutes |
| whole `.ci/run`, CPU | 131.3 CPU-minutes | 279 CPU-minutes | 278.2 CPU-minutes | 262.6 CPU-minutes | 195.4 CPU-minutes | 321.6 CPU-minutes | 214.6 CPU-minutes | 247.4 CPU-minutes |

The CPU figures are user and system time. The whole-run figure is that of `.ci/run` and every process it waited for, the build and unit tests included. The runs of 460af3e and eb68628 were made on other machines and are taken from their records, so the columns compare the work and not the machines. The machine of 8513c7c and dcd7436 is slower than that of 460af3e and a little faster than that of eb68628: the same interpolator bench at typical, run on it with a few other simulations beside it, took 292 CPU-seconds on eb68628 against 106 to 122 in the run of 460af3e. On that machine, each cheaper block deck was also timed against the deck it replaced, at typical and outside the sign-off: the interpolator bench 188 against 292 CPU-seconds, the pulse runs 108 against 163 and the clock-load bench 68 against 85 (`doc/failures/lane-shared-block-runs.md`). The first clean-clone run, of 7fb3328, ran five block decks at once in each bench, which put about 40 ngspice runs on the 8 cores while the corners started, and took 302.7 CPU-minutes and 71.6 minutes with block decks of 599 to 735 CPU-seconds a corner.

The whole run is over its budget of 100 CPU-minutes and its aim of 30 minutes of wall time, and `signoff-cpu` stays in `signoff/pending`. Without the cache the block decks run twelve times at four corners, and the four lane transients alone cost about 65 to 85 CPU-minutes on the machine of 460af3e. Scaled by the lane transients, the run of 8513c7c would cost about 165 to 180 CPU-minutes there. The run of dcd7436 adds the alignment search and longer pulse runs, and took 262.6 CPU-minutes with fewer other runs beside it. The run of 181f129 adds the in-place threshold transient, 165 to 207 CPU-seconds for each bench and corner, and took 195.4 CPU-minutes and 43.0 minutes on an otherwise idle machine, whose cores ran the same decks faster than those of dcd7436 (the interpolator bench 93 to 99 CPU-seconds against 190 to 222). The run of 55d0766 simulates the drawn afe from its extraction, in which each of the afe's fingers is its own device: 427 MOSFETs where the schematic had 32 instances with their multipliers, and 259 wiring capacitors. The lane transient rose by about a third (1,409 to 1,855 CPU-seconds), the small front-end decks by 50 to 90%, and a sample of the offset bench, which is mostly the front end, about threefold, so the whole run took 321.6 CPU-minutes and 64.5 minutes. `doc/failures/ci-cpu-budget.md` gives the attempts and where the time goes. The longest chain was bench `lane` at fast, 48.5 minutes of wall time in that run against its time-out of 70 minutes: its block decks on two threads, the calibration check and its lane transient, then the planted faults. On cores half as fast that chain would have timed out and failed four rows at once (design review, case V8).

The run of c8610fa adds the lane's run-in, which lengthens the lane transient from 91.5 to 106.5 ns, and cuts the in-place threshold transient to a window around the switching point that the DAC bench predicts, 23.5 to 24.5 ns in place of 45.5 ns and about half the time points (model note). The quiet part of the lane's lead-in went from 6 to 4 ns to pay for part of the run-in inside bench `lane`, and the calibration check's lead-in with it. Block decks that did not change ran 20 to 40% faster than in the run of 55d0766 on the same machine (the pulse runs 162 to 177 CPU-seconds against 215 to 230, the clock-load bench 41 to 47 against 63 to 81), so part of the drop in every figure of that column is the machine's and not the tree's. Against the unchanged decks the threshold transient fell to about two fifths and the lane transient grew by about a tenth. The whole run took 214.6 CPU-minutes and 44.6 minutes.

The run of cb7f056 adds bench `flow`, which took 30.1 minutes and 55.6 CPU-minutes beside the lanes, the CTLE's pad-driven pulse in each bench `lane` (the pulse runs took 201 to 212 CPU-seconds against 162 to 177), the three AMI runs in each bench `lane` (4.4 to 5.1 CPU-seconds with Python), and, ahead of the sign-off, `make ibis` with a fresh extraction, `make ibis-test` and `make ami-test`. The whole run took 247.4 CPU-minutes and 52.6 minutes, against 214.6 and 44.6 for c8610fa.

Each bench's time-out is at least twice the wall time of its slowest corner in a clean-clone run, so that the run holds on cores half as fast:

| Bench | Slowest corner, wall time in the run of cb7f056 | Time-out (`minutes`) | Slowest corner in the run of c8610fa | Time-out then |
|---|---|---|---|---|
| `lane` | 32.0 minutes (fast) | 120 | 36.8 minutes (fast) | 120 |
| `flow` | 30.1 minutes (no corners) | 62 | | |
| `model` | 5.5 minutes (typical) | 30 | 7.1 minutes (typical) | 30 |
| `offset` | 1.3 minutes (mismatch sample 3 at typical) | 6 | 1.9 minutes (sample 1) | 6 |
| `rl` | 0.1 minutes (fast) | 5 | 0.1 minutes (slow_cold) | 5 |
| `logic` | 0.1 minutes (no corners) | 5 | 0.1 minutes | 5 |
| `afe_rl` (`signoff/afe.toml`) | 0.1 minutes | 5 | 0.03 minutes | 5 |

Bench `flow` ran with a time-out of 56 minutes in that run, twice its 27.7 minutes under `signoff sim` with other work on the machine, and the 62 minutes above are twice its wall time in the clean-clone run. No other file changed with it.

A second clean-clone run, of 8c47b7c, which moves the lane's run-in into one model function and changes no deck, gave the same eyes, errors and agreement at every corner in 38.7 minutes and 174.5 CPU-minutes, with bench `lane` at fast 30.2 minutes and the same unchanged decks again faster, so the machine's speed varies by a third between runs, and the c8610fa columns above are that run's. Under the planted faults of the run of c8610fa bench `model` took at most 2.7 minutes (`dac_segment_length`, which stops training early), `rl` 0.06 minutes and `logic` 0.09 minutes. The wall times are read from each run folder's first file and its finished log.

The block figures below are not from the sign-off run. They come from the block benches, run at typical through `benches/run.sh` while the blocks were designed (schematic, estimated wire loads), except the channel figures, which `make channel` reproduces in every CI run.

| Block figure, typical | Value | Bench |
|---|---|---|
| channel loss, NEXT, FEXT at 1 GHz | 10.0 dB, -35.0 dB, -32.0 dB | `benches/channel_ac.sp` |
| channel pulse against the FFT of S21 | 0.03 mV worst difference | `benches/channel_pulse.sp`, `pulse_check` |
| CTLE DC gain, gain at 1 GHz, outer level L | -1.6 dB, 5.9 dB, 276 mV | `benches/ctle.sp` on commit d8b1313 (gain), `benches/ctle_pulse.sp` on commit d8c59eb (L, before the gate pole) |
| slicer trim range, LSB, decision time | ±74.0 mV, 2.39 mV, 215 ps | `benches/slicer.sp`, commit 0a914f1 |
| DAC LSB, full scale | 14.1 mV, 437 mV | `benches/dac.sp`, commit 0a914f1 |
| interpolator step, INL, DNL | 15.67 ps, 0.26, 0.19 steps | `benches/pi.sp`, slice of 73bd159 |
| demultiplexer bit errors, retiming margin | 0 of 320, 1.64 ns | `benches/demux.sp`, commit 0a914f1 |
| supply ripple, peak impedance | 21.3 mV, 3.60 Ω | `benches/supply.sp`, commit 0a914f1 |

Each block note under `doc/blocks/` gives these at every corner, with what was not run. The short block benches were also run at seven crossed corners outside the sign-off (`doc/crossed_corners.md`). The CTLE tail now keeps its headroom at ss with low passives (4/0.5 µm tail units, commit d8c59eb), and the hot ff crossing meets the h1/h0 rule at the trained phase on the present CTLE. The interpolator's code-step bench, with fine launches around the end of the latch pulse, passes at the four corners of the specification and at all seven crossings on the slice of 73bd159 (worst excess 0.35 step).

The channel's loss and crosstalk are plotted in `doc/plots/channel_loss.png`. The model's training trace and phase-margin scan at typical are in `doc/plots/training_trace.png` and `doc/plots/margin_scan.png` (`make model-plots`, see `doc/plots/README.md`, model). `doc/plots/lane_eye_typical.png` and `doc/plots/lane_eye_slow.png` are the eye-node waveforms of the transistor lane in the clean-clone sign-off run of c8610fa, folded on the ck0 sampling edge over the compared symbols, with the trained thresholds (extracted afe). `doc/plots/lane_margin_scan_slow.png` is the phase-margin scan of the same lane at slow: the three eyes and six threshold margins with every data-slicer clock edge moved by up to 16 interpolator steps either way. At slow the worst eye stays open from -78 to +109 ps about the trained edges, and is 40 mV or more from -31 to +78 ps, with its peak of 72.1 mV at +31 ps. `doc/plots/afe_layout.png` is the drawn afe of commit fdb647a (`make afe-plot`), and the front-end note, section Layout, gives its floorplan, matching and what extraction changed.

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints after every run. Every part of the specification is built. Row `flow_setup` is open until the logic's long paths are pipelined. Of the rest, the interpolator's duty cycle at the slow corners, its buffer edges and its power are open, the offset bench is above its CPU budget, and the whole run is over its CPU and wall-time budgets. The findings of the design review and what covers each are in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, are in `doc/failures/`.

## Ports of rx_top

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | pads |
| vdd, vss | supply | 1.8 V, one domain |
| ck0, ck90, ck180, ck270 | in | bench phases, 1 GHz CMOS |
| iref | in | bench reference current, 20 µA into the pin |
| pi_sel[2s], pi_sel[2s+1] | in | slice s: input A is ph0 (0) or ph180 (1), input B is ph90 (0) or ph270 (1); each complement is made in the slice |
| pi_wt[16s+15:16s] | in | slice s: thermometer of the units that mix input B |
| dac_code[4:0] | in | outer threshold magnitude, vtp - vtn = code × LSB |
| trimN_5, trimN_4..trimN_0 | in | slicer N trim: sign, then magnitude (N = 0 to 7: u0, m0, l0, u180, m180, l180, e90, e270) |
| cal_en | in | steers the CTLE tails into the dummy pair |
| pd | in | powers down the CTLE, bias, DAC, window comparator and interpolators; vcm and the termination stay on |
| dout[23:0], eout[7:0] | out | eight symbols a word, s0 the oldest: dout[3i+2], dout[3i+1], dout[3i] are the upper, middle and lower decisions of symbol i, and eout[i] is the edge between symbols i and i+1 |
| clk250 | out | word clock, the logic samples on its rising edge |
| cm_ok | out | high while the eye-node common mode lies inside its window (0.6 to 0.8 of vdd) |

Slice s runs at code c + 16 s. Code c has quadrant q = c div 16 and fine step f = c mod 16: input A is ph0 in quadrants 0 and 3, input B is ph90 in quadrants 0 and 1, and f units mix B in even quadrants and 16 - f in odd ones. A quadrant change therefore switches only the input that carries no weight. Each slice latches its controls in the quiet window between its input ramps, so a code step takes effect between two mixing edges. `interpolator_controls` in `measure/lib/interpolator.cpp` is this map, and `make encoder-check` holds the logic's encoder to it on all 64 codes.

The logic's ports, registers, status codes and training sequence are in `doc/logic.md`.

## Sign-off

The project's sign-off is the `signoff` command that is installed on the machine (read `signoff help`). The project needs it, and it is not part of this repository. `signoff run signoff/jaspra.toml` runs the benches at the four corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Two configurations are signed off. `signoff/jaspra.toml` (kind models) holds every row of the specification and lists the drawn `afe` with its layout, so the benches simulate the afe that signoff extracts from `build/layout/afe.gds`, with the other cells as schematics. `signoff/afe.toml` (kind analog) holds the drawn afe alone: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match against its five schematic files, and row `afe_return_loss` on the extracted netlist at every corner (bench `afe_rl`, the return loss into the afe with 200 fF of pad capacitance a side). Each configuration includes its copy of the locked limits (`signoff/jaspra.limits.toml`, `signoff/afe.limits.toml`), and `signoff lock` compares them with the lock.

| Bench | What it runs |
|---|---|
| `lane` | block benches at the corner with the CTLE's response to a pulse driven onto the pads, the logic trained on the model, the worst aggressor alignment (delay and both pattern offsets) searched by superposition, the AMI library through pyibis-ami on the lane's channel, symbols, codes and alignment, then the transistor lane at the trained codes and that alignment, 127 symbols after a run-in of each transmitter's pattern, and the comparison with the model and the AMI library |
| `model` | block benches at the corner, then the model: wake-up, ±300 ppm for 10^6 symbols each, jitter transfer, the noise-free limit cycle, a noise-only input |
| `offset` | 20 fixed-seed mismatch samples of the slicers and both CTLE pairs, the logic's calibration on the measured offsets, and the residual in normal operation |
| `rl` | differential return loss at the pad, through `benches/run.sh` with the pads and `afe` |
| `logic` | the self-checking logic bench around a model lane with stated parameters, and the Icarus reset test |
| `flow` | `rx_logic` through the stock OpenROAD flow on sky130hd (`flow/run.sh`), slow and fast Liberty with a 5% derate, and the slacks and router violations from the flow's own reports (`doc/flow.md`) |

A release is judged by `signoff run signoff/NAME.toml --release`, on which nothing may be open. It was run once on each configuration, on the clean clone of cb7f056 after its CI run, with the same build. `signoff/afe.toml` ended SIGNOFF PASS. `signoff/jaspra.toml` ended SIGNOFF FAIL (exit 1, 48.0 minutes): 21 of 22 rows met, all three planted faults caught, and row `flow_setup` failed at -6.07 ns, because a release takes no pending row. No release is cut until the logic closes timing.

Four planted faults are caught by the sign-off, each a patch under `tests/faults/` applied to a copy. `afe_tail_strap`, in `signoff/afe.toml`, moves the first tail row's gate via stack onto the trunk of one tail node, a slip of one coordinate in `layout/afe.tcl`, and LVS catches it. The other three sit in cells that stay schematic: `logic_search_bracket` (the threshold search brackets the crossing one code late, caught by bench `logic`), `esd_pad_cap_unit` (the pad metal estimate of the ESD cell entered as 76 pF in place of 76 fF, caught by bench `rl`) and `dac_segment_length` (every DAC ladder segment drawn 0.228 µm long in place of 2.28 µm, so the DAC's full scale falls below the outer level and the receiver never locks, caught by the ±300 ppm errors of bench `model`).

Every bench that holds the front end places the pads (`esd`) and `afe`, never `term`, `vcm`, `ctle_bias` or `ctle` by name. Under the sign-off, `benches/run.sh` and the offset bench add `spice/afe.sp` and `spice/rx_top.sp` only where `$SIGNOFF_NETLIST` does not already define them, so that a drawn afe in the netlist is the one simulated. A deck that defines a subcircuit twice fails its runner, because ngspice would keep the first definition with only a warning and exit 0.

## Commands

| Command | What it does |
|---|---|
| `make all` | builds the measurement library, the bench programs, the Verilated logic and the model |
| `make test` | the unit tests of the measurement code (the IBIS comparison, the flow report and the datasheet generator among them), the model and loop tests, the AMI library's unit tests, the crosstalk sweep's checks, the logic bench's own tests and the plot checks |
| `make rtl` | Verilator lint and Yosys synthesis of `rx_logic`, the Icarus reset test, the encoder check and the logic's unit tests |
| `make logic-bench` | the logic bench around the model lane (about 15 CPU-seconds) |
| `make layout` | draws the afe in Magic from `layout/afe.tcl` into `build/layout/afe.gds` (a few seconds) |
| `make afe-compare` | extracts the afe and runs the CTLE's gain on its schematic and its extraction at the four corners |
| `make afe-plot` | draws `doc/plots/afe_layout.png` from the GDS with KLayout's Python module |
| `make channel` | checks the channel's loss and crosstalk at 1 GHz and its pulse against the FFT of S21 |
| `make demux` | the demultiplexer bench at typical, stimulus generated from stated seeds |
| `make lane` | the lane bench at typical outside the sign-off tool |
| `make crosstalk-sweep` | the model against clocked front-end transients at eight aggressor delays at typical (about 30 minutes on two threads) |
| `make model-plots` | the model's training trace and phase-margin scan at typical, drawn with gnuplot |
| `make ami` | the AMI library `build/ami/jaspra_ami.so`, the model and the Verilated logic built position-independent |
| `make venv` | a virtual environment in `build/venv` with pyibis-ami 10.1.0 from PyPI |
| `make ami-test` | the AMI library through pyibis-ami on cases that the model's own code writes |
| `make ibis` | generates the IBIS file again into `build/ibis` from ngspice runs of the pads on the extracted afe, and fails unless it equals `ibis/jaspra.ibs` |
| `make ibis-write` | writes `ibis/jaspra.ibs` |
| `make ibis-test` | reads the IBIS file with pyibis-ami and compares the return loss it implies with bench `rl` at typical, slow and fast, within 0.5 dB |
| `build/bin/datasheet RUN "NAME" doc/datasheet.md` | rewrites the specification's rows in the datasheet from a sign-off run's folder, such as `build/signoff/jaspra` |
| `benches/crossed.sh DECK...` | block benches at the crossed corners under `benches/corners/crossed/` |
| `flow/run.sh build/flow` | `rx_logic` through the stock OpenROAD flow into `build/flow`, then its figures (about 27 minutes on 2 cores) |
| `signoff sim signoff/jaspra.toml BENCH --corner typical` | one bench at one corner inside the sign-off tool |
| `signoff run signoff/jaspra.toml` | the whole sign-off, every bench at every corner |

The `make` commands need g++, make, ngspice 45, Magic 8.3, Verilator 5, Icarus Verilog, Yosys with its built-in `read_slang`, Python 3 with its `venv` module, and the sky130A PDK under `$PDK_ROOT`; `.ci/run` installs the Debian packages that are missing and pyibis-ami into `build/venv`, from which bench `lane` runs the AMI library. The plots in `doc/plots/` are redrawn by the scripts beside them, which need gnuplot (Debian's `gnuplot-nox`) or, for the layout, KLayout's Python module (`$PYTHON_EXE`); CI does not draw them.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `rx_top` |
| `layout/` | the Magic script that draws the afe |
| `rtl/` | `rx_logic` and its modules, one a file, with their make rules |
| `channel/` | the coupled RLGC channel and its pulse check |
| `benches/` | block benches, the return-loss deck, corner files (locked and crossed) and the bench runners |
| `measure/` | the measurement library: waveforms, eyes, margins, PRBS, PAM4, transmitter PWL, deck writers, ngspice logs |
| `model/` | the symbol-by-symbol model around the Verilated logic, and the loop analysis |
| `logic/` | the logic bench's harness and its make rules |
| `offset/` | the offset bench's deck, measurement and Verilated calibration harness |
| `tools/` | the bench programs (`rxbench`, `logicbench`, `offsetbench`, `modelplots`, `xtalksweep`, `demuxgen`, `txgen`) and the datasheet's row generator (`datasheet`) |
| `ibis/` | the IBIS file `jaspra.ibs`, its generator, the pyibis-ami read-back script and the return-loss comparison |
| `ami/` | the AMI library around the model, its parameter file `jaspra.ami` and the pyibis-ami driver `run_ami.py` |
| `tests/` | unit tests, with their inputs in `tests/cases/`, the logic's tests in `tests/rtl/`, the model's in `tests/model/`, the AMI library's in `tests/ami/`, and the planted faults in `tests/faults/` |
| `flow/` | the OpenROAD flow's configuration, constraints, per-corner slack script and runner |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, block notes, the logic, model, loop, lane, offset and AMI notes, the crossed corners, the design review, design failures and plots |
