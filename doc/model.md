# Symbol-by-symbol model

The model replaces the analog lane by what its block benches measured at one corner, and clocks the Verilated `rx_logic` with it, eight symbols a clk250 cycle. The eye-node differential at each sampling instant is the sum of the victim's and both aggressors' pulse responses, each slicer compares it with its own switching point, and the decisions reach the logic as `dout` and `eout` two cycles later. The logic's `pi_sel`, `pi_wt`, `dac_code`, `trim` and `cal_en` go straight back into the lane. We use it for what the transistor lane cannot afford: wake-up and training, a million symbols at ±300 ppm, jitter transfer and a noise-only input. It also hands the lane bench its codes, the worst aggressor delay and a model eye to compare with the transistors.

The code is in `model/` (the loop analysis in `model/loop.*` and `model/jitter.*` is separate), and `make model-test` builds the Verilated logic from `rtl/` under `build/model/` and runs the tests in `tests/model/`.

## Parameters from the block benches

Every parameter comes from a bench run by the same program at the same corner, through `benches/run.sh`, which takes the signoff header and netlist when signoff runs us.

| Parameter | Bench | Figures |
|---|---|---|
| pulse responses of the victim, far-end aggressor a (PRBS9) and near-end aggressor b (PRBS11) | two transients of channel, pads, `afe` and eight slicers, first with the slicers held in reset and then with them clocked | eye-node differential |
| slicer offset, trim step for each sign | `benches/slicer.sp` | `slicer_offset_mv`, `slicer_trim_pos_mv`, `slicer_trim_neg_mv` |
| outer slicers' threshold gain, in place | a transient of channel, pads, `afe`, the DAC at code 14 and eight clocked slicers, the victim ramping slowly | eye-node differential and vtp - vtn where u0 and u180 switch |
| DAC volts per code | `benches/dac.sp` | `dac_v_code_00` to `dac_v_code_31` |
| interpolator phase per code | `benches/pi.sp` | `pi_delay_ps_00` to `pi_delay_ps_63` |
| clock-buffer shift under each slice's real load | `benches/clock_load.sp` | `clock_load_data_ps`, `clock_load_edge_ps` |
| CTLE output noise | `.noise` of the same front end, 1 MHz to 10 GHz, without KLU | `ctle_noise_uv` |

The pulse transient steps each transmitter from 0 V to +3 in turn: aggressor a at 3 ns, aggressor b at 10.5 ns and the victim at 18 ns. The first 3 ns let the clocked slicers settle from the operating point. A pulse is the eye-node waveform less itself one UI earlier, so the settled level of the lanes that stepped earlier cancels. So does the sawtooth of about 1.2 mV that the clocked slicers leave on the eye nodes, one drop at each slice clock edge, because the UI holds exactly two of its periods. A flat level taken at launch left that sawtooth in the first UI of every pulse, where the model reads an aggressor at a place that moves with the delay (failure note "The model's eye error moved with the aggressor delay"). We put the aggressors first because their tails are gone after a few UI, while the victim's pulse is still 1.6 mV 7 ns after its step and falls by only 13 % a UI. The aggressor pulses are kept for 14 UI and the victim's for 34 UI, where it is below 0.1 mV, on a grid of 1/64 UI, so the clocked run lasts 35.5 ns. The deck uses KLU with 1 TΩ shunts and a 10 ps step ceiling, like the lane; at a 2 ps ceiling it ran for minutes (see `doc/failures/model-pulse-transient-cost.md`). The two runs used to step all three lanes from 10 ns, and at typical the shorter runs moved h0 and h1 by under 0.01 mV and the model's eye with aggressors by 0.05 mV, for 108 instead of 163 CPU-seconds (`rxbench model --corner typical` on the working tree of e61a117, schematic). The interpolator units had numeric sizes in the second run and gave the same phase at every code to 0.01 ps. The longer victim pulse raised the two runs from 119 to 155 CPU-seconds at typical (`xtalksweep` on the working trees of 475e083 and 677b596, schematic, on a machine shared with other runs), and it makes each evaluation of the eye nodes about 1.5 times as long.

The slicers must be clocked while the pulses are measured. An input pair that is evaluating loads the eye nodes and takes charge from them at its clock edge, and about four of the eight are evaluating at any time. With the slicers held in reset the model read the slow lane's eyes 23 to 31 mV high (failure note "The model's pulses left out the clocked slicers"). So the transient runs twice. The first run, with the slicers in reset and the aggressors quiet, steps the victim alone at 3 ns and only places the clocks of the second. The second run drives the slicers from ideal 1 GHz clocks with 70 ps ramps and 524 ps high, close to what the clock buffers deliver at slow, with ck90b a quarter period after ck0b and so on. Its ck0b crosses half-rail 30 ps after the balance point of the first run's victim pulse, the instant at which the pulse is the same half a UI either side. Edge samples balance there, and the logic trained its data sample 6 to 14 ps after that point at the four corners. The outer slicers switch at plus and minus two thirds of the peak, as the trained DAC roughly does, and the middle and edge slicers at +30 mV. Without that offset the balanced latches fall either way when the eye nodes sit at zero, and their kicks leave about 4 mV of noise on the small aggressor pulses. All three pulses come from the second run.

The clocked pulse has a kink just after each ck0b edge of the bench, where the newly evaluating pairs take their charge, so the model must sample before that edge. In the lane the eye is read at the slice clock's own edge, before the charge is taken. With the edge at the pulse peak instead, fast trained 64 ps after it and the model read that lane's eyes 7.9 % low. A code whose instant falls more than 30 ps after the balance point still reads the eye low. The `.noise` run keeps every slicer in reset, because an AC analysis cannot clock them.

The outer slicers' threshold gain is taken in place, not from the slicer bench. In the lane every rising slice clock kicks the eye nodes' common mode up by about 30 mV for some 60 ps, while vtp and vtn, on 0.8 pF each, move by 3 mV. The eye pair then takes more of the tail than the threshold pair, and the slicer switches lower than the slicer bench, with equal common modes on ideal sources, predicts. At slow_cold the slicer bench gives a gain of 1.12, and the lane's u0 slicer, replayed alone on the lane's own ep, en, vtp, vtn and ck0b waveforms, switched at 0.97 times vtp - vtn. With the eye nodes' common mode held flat in the same replay, it decided the other way (failure note "One symbol error at slow_cold at the worst aggressor alignment"). The in-place deck is the clocked pulse deck with the DAC at code 14 in place of the ideal references, its three outputs held on 1 µF until 5 ns (as in the lane deck), and the victim's transmitter ramping at 0.95 of its +3 level in 40 ns, so that the eye nodes rise by about 8.5 mV a nanosecond through the upper threshold. A ramp from 0.40 of the level started above the threshold of the DAC of planted fault `dac_segment_length`, so the bench failed before the model could show the fault. Its slice clocks are high for the mean high time that the interpolator bench gives over the 64 codes at the corner (`pi_high_mean_pct`, 45.2 % at slow_cold), not for the pulse decks' 524 ps. The gain depends on where the other phase's slicers go into reset against the edge. With 524 ps of high time ck180b fell 24 ps after the ck0b edge, where in the slow_cold lane the clocks are high for 456 ps and it falls 44 ps before. The pulse decks still use 524 ps at every corner. The gain is the eye-node differential midway between the last low and the first lasting high decision of u0 and of u180, each divided by vtp - vtn there, averaged over the two. With 524 ps of high time the gain read 1.079 at slow_cold (`signoff sim ... model --corner slow_cold` on commit 14cd120, schematic) against the slicer bench's 1.12, and with 456 ps 0.992 (the same deck rerun by hand with only the high time changed). In the sign-off run of 181f129 the deck cost 165 to 207 CPU-seconds a bench and corner, and 307 to 362 on the extracted afe in that of 55d0766, with the ramp running from 0 at 5 ns to 0.95 of the level at 45 ns.

The deck now covers only a window around the switching point that the DAC bench predicts for code 14: eye levels of 0.9 to 1.2 times its vtp - vtn, wide enough for the in-place gain per clock of 0.98 to 1.08 on the extracted afe and the slicer bench's 1.14. The victim pulse places the window. Its area over one UI gives the eye level per +3 level, and its centroid less half a UI the eye's delay behind the transmitter. The ramp has the same slope but starts earlier by a whole number of clock periods: the transmitter steps within the first nanosecond to the level that the ramp from zero has at 5 ns, holds it there, and ramps on, so that the window opens at least 12 ns after the step, when the eye is within 0.45 mV of the ramp from zero. A flip reads the eye at two decisions of one clock about 8 mV apart, and with the shift in whole periods the edges sample the eye where they did on the full ramp. The deck fails when a slicer flips outside the window. The gain read 1.0459, 1.0724, 0.9924 and 1.0463 at typical, slow, slow_cold and fast against 1.0460, 1.0719, 0.9934 and 1.0466 on the full ramp of the sign-off run of 55d0766 (extracted afe, the window's decks run by hand on the DAC and pulse figures of that run), within 0.11 %, and the deck runs 23.5 to 24.5 ns in place of 45.5 ns, about half the time points. Under the planted fault `dac_segment_length` code 14 falls to 86 to 94 mV, the window follows it and the deck still gives a gain. The deck runs on the thread of the pulse runs, after them, and waits there for the interpolator and DAC benches, which lead the other thread.

The interpolator's delay runs from the ck0 bench crossing at 125 ps to the buffered slice clock, so it holds the clock buffer and its load. The model samples the eye nodes at that crossing, which is also where the lane bench takes its transistor eye.

`benches/pi.sp` loads its buffer with a lumped 125 fF, but in `rx_top` the data clocks (ck0b, ck180b) drive three slicers and the edge clocks (ck90b, ck270b) one, besides the divider's input inverter and 50 fF of wire. `benches/clock_load.sp` therefore runs three slices at one code, each with its own buffer, one into the lumped load, one into three slicers with the divider and the wire, and one into one slicer with the divider and the wire. The differences of their rising edges at vdd/2 are the load's alone, and the model adds them to each slice's phase. They are the same at codes 0 and 8 to within 0.05 ps, so one shift per slice serves every code, and the model refuses a bench run in which they differ by more than 1 ps. The demultiplexer stages hang on the divider's outputs, not on the slice clocks, and are left out.

| Corner | data clock shift (ps) | edge clock shift (ps) | rise 10 to 90 %, data, edge, lumped (ps) |
|---|---|---|---|
| typical | -1.51 | -6.88 | 45.1, 36.9, 47.2 |
| slow | -1.93 | -8.36 | 56.1, 46.7, 58.5 |
| slow_cold | -2.37 | -8.64 | 51.0, 41.0, 55.7 |
| fast | -1.11 | -5.43 | 36.1, 29.0, 37.7 |

These are schematic figures of `benches/clock_load.sp` at commit f322dea through `benches/run.sh`. The bench costs about 37 CPU-seconds a corner. In bench `lane` at typical on that commit (`signoff sim`), the four slice clocks then landed 0.3, 0.6, 0.4 and 1.1 ps after the model's instants (ck0b, ck90b, ck180b, ck270b), where the lumped load alone had left the edge clocks 5.2 to 5.7 ps early.

## Stated noise, jitter and offsets

Every rate that the model prints assumes these values.

| Quantity | Value | Applied |
|---|---|---|
| CTLE output noise | from `.noise` (0.59 mV rms at typical) | one Gaussian draw per sampling instant, shared by the slicers of that clock |
| slicer noise | 1.0 mV rms | one draw per decision, independent |
| random jitter | 2 ps rms | one draw per slice clock edge |
| raw slicer offsets | +9.4, -13.1, +4.2, -6.7, +16.8, -2.5, +11.3, -19.2 mV (u0 m0 l0 u180 m180 l180 e90 e270), a fixed draw at the budget's 12 mV σ, on top of the bench's own offset | every slicer, with and without `cal_en` |
| CTLE signal-pair offset | 2 mV, both signs in the noise-only case | only with `cal_en` low, so calibration never sees it |
| cm_ok | high 100 ns after pd is released | warm wake-up, vcm kept charged under pd |

The front end is taken as linear around its operating point, so pulses superpose. The aggressors run at the victim's frequency with one fixed delay. The DAC and the trims act at once, although the DAC bench gives 96 ns of settling at typical, because the threshold search holds each code for many cycles.

## The symbol model

With the transmitter's UI T = 500 ps × (1 + ppm × 10⁻⁶), sinusoidal jitter J(j) = A sin(2πf (jT₀ − t₀)) on the victim's launch times and an aggressor delay d, the eye-node differential at time t is

```
y(t) = Σj v(j)/3 · pv(t − jT − J(j)) + Σj a(j)/3 · pa(t − jT − d) + Σj b(j)/3 · pb(t − jT − d)
```

where v, a and b are the levels (±1, ±3) of the three lanes and p is each lane's response to one +3 symbol. The patterns repeat (127, 511 and 2047 symbols), or are finite and zero outside when the lane bench's own symbols are modelled.

Slice s (0 to 3: ck0, ck90, ck180, ck270) samples in clock period m at `125 ps + m × 1 ns + u(s)`, where u(s) is the slice's delay for its decoded code. When a code changes, u moves by the shortest step of the delay table, so a move from code 63 to code 0 is one step later and not a whole period earlier. This is how a frequency offset is tracked over many turns of the code. The ck0 and ck180 slices give the even and odd data symbols and the ck90 and ck270 slices the edges between them, half a UI later.

Slicer N decides `y + o + nc + nN > vN`, where o is the CTLE signal-pair offset, nc the CTLE noise and nN the slicer's own noise. Its switching point is

```
vN = offsetN + k × step(sign of k) ± g × Vdac(code)
```

with k the signed trim code (sign bit set is +k, which raises the switching point), `+` for the upper slicers, `−` for the lower ones and no threshold for the middle and edge slicers. With `cal_en` high the data and o drop out, and every slicer sees only its offset and noise.

The code of each slice is decoded from its own `pi_sel` and `pi_wt` bits, never from `pi_code`, so the encoder is exercised. Weights that are not a thermometer stop the run.

## Pipeline and path delays

The window of eight symbols sampled in cycle k reaches `dout` and `eout` at the logic's edge k + 2, that is 16 UI after the window starts. Controls that the logic registers at edge k act from the second clock period of the window that starts at that edge, so its first 2 UI still run at the old code. The path delay is counted from the middle of the four-cycle decimation window to the first sample taken at the new phase.

| Stage | UI |
|---|---|
| rest of the decimation window after its middle | 16 |
| last window to `dout` (demultiplexer) | 8 |
| input register to the detector's registered votes | 8 |
| decimator decision (up, down) | 8 |
| proportional step and integral register | 8 |
| increment (step plus integral) | 8 |
| phase register | 8 |
| encoder register (`pi_sel`, `pi_wt`) | 8 |
| slice takes the new code | 2 |
| proportional path | 74 |

The integral path is also 74 UI in this logic, because the integral register takes the new decision on the same edge as the step, and the increment that follows carries both. The architecture's first cut allowed 106 UI for it. The model's demultiplexer delay is an assumption of the model that has not yet been checked against the words of the transistor lane.

## Bench figures

Bench `model` prints these as `name = number`. The table comes from the sign-off run of commit ba2b5b5 (`.ci/run` on a clean clone), with the model driven by the block benches at each corner (schematic, estimated wire loads), the pulses from the clocked front-end transient and the stated noise and jitter above.

| Figure | typical | slow | slow_cold | fast | Limit of the specification |
|---|---|---|---|---|---|
| `lock_time_us` | 13.2 | 13.5 | 13.5 | 13.0 | 20 (stretch) |
| `training_lock_losses` | 0 | 0 | 0 | 0 | |
| `ppm_symbol_errors` | 0 | 0 | 0 | 0 | 0 |
| `ppm_lock_losses` | 0 | 0 | 0 | 0 | 0 |
| `ppm_symbols` | 10⁶ at each sign | 10⁶ | 10⁶ | 10⁶ | ≥ 10⁶ |
| `jtf_peaking_db` | 0.05 | 0.03 | 0.08 | 0.59 | 1 |
| `limit_cycle_steps` (predicted) | 0.5 (0.95) | 0.5 (0.98) | 0.5 (1.14) | 0.5 (1.16) | 2 |
| `noise_free_lock_losses` | 0 | 0 | 0 | 0 | |
| `noise_lock_asserted` | 0 of 4 cases | 0 | 0 | 0 | 0 |
| `eye_quiet_mv`, `eye_aggressors_mv` | 134.3, 70.7 | 102.0, 37.5 | 136.0, 67.6 | 116.0, 43.2 | |
| `aggressor_cost_pct` | 47.4 | 63.2 | 50.3 | 62.7 | 15 (stretch) |

The trained interpolator codes are 13, 8, 6 and 51 and the DAC codes 12, 12, 12 and 11, and h1/h0 at the trained phase is +3.3, +6.9, +3.3 and +4.3%. The eyes are noise free over 4,094 symbols, with the aggressors quiet or at their worst delay. Bench `model` also prints `eye_worst_alignment_mv`, the worst eye of the lane bench's 127 symbols at the trained code over every aggressor alignment that a link which never stops meets: 64 delays and every pair of aggressor pattern offsets (`model::search_alignment`, described in the lane note), with the alignment as `worst_alignment_delay_ps`, `worst_alignment_far_offset` and `worst_alignment_near_offset`. The 4,094 symbols of `eye_aggressors_mv` hold only 32 of the 1,046,017 offset pairs at the victim's first symbol, so the search finds smaller eyes. The earlier table of this note, from commit 0ceffcd with the slicers held in reset in the pulse transient, had 3 and 3,258 symbol errors at slow_cold and fast, and the sign-off run of commit f908011 had none at typical, slow and fast and did not reach slow_cold.

The block results of commit 0ceffcd, run through the logic before its lock detector counted decisions, gave no lock in the noise-free run at typical and slow_cold and left every other figure unchanged (slow and fast were not run with it). With either logic, the jitter-transfer peaking at slow_cold was 0.54 dB with the interpolator of commit 2a47f4f and 0.82 dB with that of commit 43bf352, whose phase per code differs by at most 2.3 ps (0.15 step). The figure therefore moves by about 0.3 dB for small changes of the phase table at this corner.

The limit cycle is measured without noise and with the aggressors quiet, over 8,192 cycles after 2,048 of settling, on the decoded ck0 code. The prediction is the update-level loop of `model/loop.*` with the same gains (Kp = 3/32, Ki = 2^-12 step per update), both delays of 74 UI, the rounded code and the measured phase per code, worst over input phases. Jitter transfer uses 0.1 UIpp at seven frequencies from 0.3 to 20 MHz, with the stated noise on.

The noise-only figure counts four cases: a CTLE offset of +2 and -2 mV, each from wake-up and after training. After training the data and aggressors stop, and lock must be low from the third lock window on.

A receiver that does not lock is a result of the bench, not a failure of it. `training_locked`, `ppm_plus_locked`, `ppm_minus_locked` and `noise_free_locked` print 1 or 0. A ±300 ppm run that never locks counts each of its 10⁶ symbols as an error. One whose words never align with the pattern (`ppm_plus_aligned` or `ppm_minus_aligned` = 0) stops after 10⁶ received symbols and counts every one as an error, since none could be matched. The checker searches for the alignment once every 254 received symbols, not once a symbol, so such a run costs seconds. Without lock before the noise-only case after training or before a jitter run, the bench prints no `noise_lock_asserted` or `jtf_peaking_db`, and the row fails for want of its figure. The bench exits non-zero only when a simulation or the model itself fails. The planted fault `dac_segment_length` (every DAC ladder segment drawn 0.228 µm long in place of 2.28 µm) leaves a full scale of 165 to 215 mV against an outer level of 233 to 305 mV, so the receiver never locks and the bench counts 2 × 10⁶ errors at typical, slow, slow_cold and fast (`signoff sim` of bench `model` on patched copies of the working tree of e61a117, schematic).

## Functions for the lane bench

| Function | Returns |
|---|---|
| `measure_parameters` | the parameters above, from the block benches at the corner |
| `train` | wake-up to lock with the aggressors at a given delay, then 8,192 cycles of tracking: the code at which the loop dwells most, the DAC code, the eight trims and the number of times lock fell in those cycles. It throws only when the logic does not lock within 200 µs |
| `sweep_aggressor_delay` | the aggressor delay in [0, UI) in steps of 1/64 UI that leaves the smallest worst eye at a code, from shifted pulses |
| `model_eyes` | upper, middle, lower and worst vertical eyes, noise free, on the lane's own symbols at given codes and delay |

## Crosstalk sweep

`make crosstalk-sweep` holds the model's crosstalk to the circuit that its pulses come from, at aggressor delays over the whole UI. The program (`tools/xtalksweep.cpp`) measures the three pulses at typical as bench `model` does, in its own folder `build/xtalk/typical/`. It then runs the same front end (channel with the three bench transmitters, pads, `afe` and the eight slicers) on the lane's 127 PRBS7 symbols and four more, which give the last one its pre-cursor, once with the aggressors quiet and once at each of eight delays: 0, 62.5, 125, 250, 312.5, 328.1, 375 and 437.5 ps. The aggressors send PRBS9 and PRBS11 from their first symbols.

The slicers are clocked and referenced as in the pulse transient (`clocked_front_end`). ck0b crosses half-rail 30 ps after the balance point of the reset pulse, counted from every other victim launch, so an aggressor that starts d later meets the same clocks d earlier, as it does in the lane. The transmitters start 6 ns into the run, a whole number of clock periods, and that first launch is the model's time zero. Symbol k is read at k UI + 1902.9 ps, both in the transient and in the model. That is 17 ps before the bench's ck0b edge and 13 ps after the balance point, where the logic trained its data sample in the lane at typical, and it stays clear of the kink after the edge. The transient's mean over its lead-in is taken off, and the model's patterns hold their last level after the end, as the transmitters do. We keep the pulse transient's clocks rather than placing them at the model's instants, because the sweep asks whether the sum of shifted pulses reproduces the circuit that they were measured on. Bench `lane` checks where the lane's own clocks land (`clock_offset_*`).

The program prints the model's own worst delay and, at each delay, both worst eyes, their difference as `eye_model_error_pct` has it and the rms and largest difference of the 127 samples. `xtalksweep check` holds these measurements to known answers and runs first. In the two runs of the table below, on a machine shared with other simulations, one front-end transient of 72 ns took 267 to 367 CPU-seconds and the sweep 28 to 32 minutes on two threads. It is not a sign-off bench and CI runs only its checks.

| Delay (ps) | front-end eye (mV) | model eye before (mV) | error before (%) | model eye after (mV) | error after (%) |
|---|---|---|---|---|---|
| quiet | 140.14 | 137.68 | 1.75 | 138.87 | 0.91 |
| 0 | 129.65 | 130.58 | 0.72 | 129.86 | 0.16 |
| 62.5 | 128.49 | 132.83 | 3.38 | 128.70 | 0.17 |
| 125 | 128.17 | 132.49 | 3.38 | 128.17 | 0.00 |
| 250 | 110.50 | 110.91 | 0.37 | 109.85 | 0.59 |
| 312.5 | 101.68 | 102.41 | 0.72 | 101.34 | 0.33 |
| 328.1 | 101.42 | 102.16 | 0.72 | 101.00 | 0.42 |
| 375 | 106.55 | 108.11 | 1.47 | 106.30 | 0.23 |
| 437.5 | 114.25 | 118.70 | 3.89 | 114.60 | 0.30 |

All figures are schematic, at typical, with the CTLE of commit 677b596. "Before" is `xtalksweep run` on the working tree of 475e083 with the pulse code of that commit, "after" the same on the working tree of 677b596 with the pulses of this note. The front-end transients of the two runs were the same to the last digit, and the sample difference fell from 2.2 to 2.7 mV rms to 0.4 to 0.7 mV rms. The first run had 187.5 ps in place of 328.1 ps. Its model eye at 328.1 ps comes from its pulses on the second run's transient, and at 187.5 ps the front end gave 130.19 mV against 128.68 mV before and, from the second run's pulses, 129.64 mV after. The model's worst delay at this instant is 328.1 ps (101.00 mV).

With the gate pole of the CTLE (front-end note), `make crosstalk-sweep` on a clean clone of commit d8b1313 gave the table below, on a machine busy with the sign-off run. The model holds to the front end within 1.67% at every delay, and the samples differ by 0.50 to 0.79 mV rms. The bench's ck0b edge falls at 1946.5 ps, and the symbols are read at 1929.5 ps. The model's worst delay at that instant is 257.8 ps (97.33 mV). One transient took 306 to 349 CPU-seconds.

| Delay (ps) | front-end eye (mV) | model eye (mV) | error (%) | rms difference (mV) | largest difference (mV) |
|---|---|---|---|---|---|
| quiet | 148.89 | 148.81 | 0.05 | 0.50 | 1.12 |
| 0 | 138.68 | 137.02 | 1.19 | 0.53 | 1.34 |
| 62.5 | 138.83 | 137.32 | 1.08 | 0.58 | 1.52 |
| 125 | 132.82 | 132.80 | 0.02 | 0.65 | 1.97 |
| 250 | 99.09 | 97.44 | 1.67 | 0.79 | 2.60 |
| 312.5 | 108.46 | 107.68 | 0.72 | 0.74 | 1.88 |
| 328.1 | 113.06 | 112.36 | 0.62 | 0.66 | 1.73 |
| 375 | 113.96 | 113.82 | 0.12 | 0.56 | 1.52 |
| 437.5 | 121.56 | 121.98 | 0.34 | 0.59 | 1.64 |

## CPU time

At typical the block benches took 30 s (slicer), 111 s (DAC), 335 s (interpolator), 59 s (pulses) and 15 s (noise), and the model itself about 22 s, 9.5 CPU-minutes in all. The model's share was 0.6 s for training, 2.9 s for the eyes and the aggressor sweep, 14 s for the two ppm runs, 1.4 s for the limit cycle and the noise-only cases and 2.6 s for jitter transfer. The interpolator bench, which also sweeps code steps, is most of it, and the bench as a whole is about twice its share of the sign-off's time. These figures predate the clocked pulse transient. With it, the two pulse runs took 158 and 162 CPU-seconds at slow and typical in `rxbench lane` on a copy of commit 19da234, against 35 and 37 s for the single run before, on a machine busy with other runs.

## Tests

`make model-test` (also run by `make test`) checks the model's own measurements against known answers: word unpacking, the symbol checker (errors, a slip, a stream that never aligns), lock-loss counting, the dwell code with ties in both orders, the limit-cycle range across the code wrap, cursors of a triangle pulse, the pulse from a first-order step, the pulse of a clocked step whose ripple cancels where a flat level at launch keeps it, with garbled steps and steps that start too early, eyes of a rectangular pulse with and without a 20% post-cursor, the alignment search (the worst delay on either aggressor, a planted worst window with the aggressors in both roles, every window of short patterns against the lane model, and bad patterns), slice decode of every code on every slice, trim and DAC decode, slicer switching points and the bits of one window, and the block figures with missing, garbled, swapped or non-monotonic inputs. With the Verilated logic it checks that a clean lane trains and locks with every slice at the logic's own code, no symbol errors, trims within one step and the threshold near 2L/3, that `train` returns these codes with no lock loss, that a noise-free lane locks at its first window and holds lock with the best phase at every tenth of a step between two codes, that a noise-only input never locks, and that windows reach the logic two cycles late.
