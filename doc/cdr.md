# Clock recovery loop

The clock recovery is a digital data-transition tracking loop, after the tracking loop in High Rate Bit Synchronizer, Final Report (R. F. Lyon, 1976). Each edge sample on a counted transition votes early or late, and a decimating accumulator sums the votes over four clk250 cycles (32 UI). Its sign, once an update, drives a proportional-integral filter and a phase accumulator with six integer bits (the interpolator code) and 14 fraction bits. One code step is 15.6 ps, so a UI is 32 steps and the update rate is 62.5 MHz.

The analysis lives in `model/loop.cpp` and the jitter-transfer measurement in `model/jitter.cpp`, with their tests under `tests/model/`. Every figure on this page comes from the update-level loop described below, not from the symbol-by-symbol model around the Verilated logic, which gives the signed-off figures.

## Path delays

We count each delay in symbols from an edge sample to the first sample taken at the new phase. An edge sample stands for its whole window, so the count starts in the middle of the window.

| Stage | Delay (UI) |
|---|---|
| demultiplexer | 16 |
| input register | 8 |
| phase detector | 8 |
| average accumulator latency | 24 |
| loop filter | 8 |
| code register and decoder | 8 |
| interpolator | 2 |
| proportional path | 74 |
| integral path (one more update) | 106 |

A change decided on window k therefore lands 90 UI after that window starts, which is 26 UI into window k + 2. Windows k + 1 and k + 2 both start at the old phase, so the loop delay is n = 2 whole updates. The architecture's Logic section rounds 74 UI up to n = 3, which overstates it: the simulated period is 10 updates, which is 2(2n + 1) for n = 2.

## Linearised transfer

With the window's sign replaced by a gain K_d on the window's mean phase error, the open loop from the input's window mean to the sampling phase's window mean is

L(z) = K_d (Kp + Ki z^-1 / (1 - z^-1)) z^-2 (6/32 + 26/32 z^-1) / (1 - z^-1)

and H(z) = L / (1 + L). The factor (6/32 + 26/32 z^-1) is window k + 2, which sees the new phase for its last 6 UI only. For the 0.1 UIpp case we use the describing-function gain of a sign detector for a sinusoidal error of 1.6 steps, K_d = 4 / (π · 1.6) = 0.80 decision per step. This is the lowest gain that the detector shows at that amplitude, so it gives the most integral peaking. A bang-bang loop near its limit cycle has a much higher effective gain, and the linear H then says little, which is why the gains below are chosen from the simulated loop.

The tests check H against closed forms (a first-order loop with no latency past the window and Ki = 0, whose -3 dB point is known, and a loop with one more whole update of delay) and against the update-level loop run with a linear detector and an unrounded code, which must agree within 0.2% in magnitude and 0.2° in phase.

## Update-level loop

`run_loop` steps the loop one update at a time and the interpolator one UI at a time. Every UI carries an edge sample and votes with the sign of the input phase minus the sampling phase. The votes of a window give the decision, the filter and accumulator are updated in fixed point, and the rounded code reaches the interpolator at the counted delay, partway through a window where the delay says so. The sampling phase of a code comes from a per-code phase table when one is given, so INL and DNL enter. The integral register is limited to ±1 step per update. A random Gaussian jitter can be added to every edge sample from a fixed seed.

Note that every UI votes, with no data pattern, ISI or noise from the front end. The symbol model adds those.

## Limit cycle

Noise-free, a bang-bang loop with n updates of delay swings about the input by about ±(n + 1/2)·Kp with a period of 2(2n + 1) updates (High Rate Bit Synchronizer, Final Report, section 2.7). With a rounded code the accumulator instead swings about the boundary between the two codes that bracket the input, by less than (n + 1)·Kp. The code then visits at most 2 + 2⌊(n + 1)·Kp⌋ codes and stays less than 1 + ⌊(n + 1)·Kp⌋ steps from the input. For every tracking gain in the range below this is two codes and less than one step, and for the acquisition gain Kp = 3/8 it is four codes and less than two steps.

The simulated figure is the largest distance of the sampling phase from the input after settling, worst over input phases at eight points between each pair of neighbouring codes (all 64 codes with a phase table). The period is the mean spacing of the decision's late-to-early changes. With Ki = 0 and a continuous phase, the tests confirm the period of 2(2n + 1) exactly for n = 0 to 3, and the peak within ±Kp/2 of the prediction.

## Gains

Acquisition keeps Kp = 3/8 step and Ki = 2^-8 step per update. For tracking we choose **Kp = 3/32 step (2^-4 + 2^-5) and Ki = 2^-12 step per update**.

The jitter transfer is measured at 0.1 UIpp (1.6 steps amplitude) at 24 frequencies from 50 kHz to 10 MHz, worst over eight input phases spread over the circle. Noise-free, the rounded code quantizes a 1.6-step sine so coarsely that its fundamental at 50 kHz ranged from -1.9 to +0.9 dB of the input with the typical phase table, Kp = 1/8 and Ki = 2^-12, depending only on where the input sat between codes. Peaking is therefore measured with 0.5 step (7.8 ps) rms of random jitter on every edge sample, which dithers the code. The frequency hold runs the acquisition gains for 1,000 updates from rest and then the tracking gains for 10^6 symbols, and counts as held while the sampling phase stays within a quarter UI (8 steps) of the input.

| Tracking gains | Phase per code | Limit cycle, predicted | Limit cycle, simulated | Period, simulated | Peaking at 0.1 UIpp | Linear H peaking, bandwidth | ±300 ppm, worst error |
|---|---|---|---|---|---|---|---|
| Kp = 3/32, Ki = 2^-12 | ideal | ±0.23, bound 1 | ±0.94 | 12 | 0.41 dB noise-free | 0.25 dB, 0.95 MHz | 1.25 |
| Kp = 3/32, Ki = 2^-12 | typical | ±0.23, bound 1 | ±1.03 | 12 | 0.25 dB | 0.25 dB, 0.95 MHz | 1.11 |
| Kp = 3/32, Ki = 2^-12 | slow_cold | ±0.23, bound 1 | ±1.24 | 12 | 0.79 dB | 0.25 dB, 0.95 MHz | 1.60 |
| Kp = 1/8, Ki = 2^-12 | typical | ±0.31, bound 1 | ±1.03 | 11.4 | 0.38 dB | 0.15 dB, 1.37 MHz | 1.11 |
| Kp = 1/8, Ki = 2^-12 | slow_cold | ±0.31, bound 1 | ±1.24 | 11.4 | 1.04 dB | 0.15 dB, 1.37 MHz | 1.60 |
| Kp = 1/8, Ki = 2^-13 | slow_cold | ±0.31, bound 1 | ±1.24 | 10 | 1.04 dB | 0.08 dB, 1.35 MHz | 1.60 |
| Kp = 3/8, Ki = 2^-8 (acquisition) | ideal | ±0.94, bound 2 | ±1.94 | 12 | 2.24 dB noise-free | 2.02 dB, 7.1 MHz | 1.99 |

Limit cycles and errors are in steps and periods in updates. The phase tables are the 64 delays that `benches/pi.sp` printed at typical and slow_cold (schematic, with the bench's 125 fF clock-buffer load rather than the lane's real load), converted at 15.625 ps a step. Their INL is 0.19 and 0.68 steps and their DNL 0.09 and 0.32 steps. The integral register carried 0.3072 step per update at +300 ppm and -0.3072 at -300 ppm in every run, and every run held. The two ideal-code rows were measured noise-free only.

Kp = 3/32 with Ki = 2^-12 meets the 0.7 dB budget at typical but not at slow_cold, where it reaches 0.79 dB (the specification's limit is 1 dB). Kp = 1/8 reaches 1.04 dB at slow_cold, so the larger tracking gains were not pursued. The noise-free limit cycle stays within the ±1.5 step budget at both corners. We expect the slow_cold excess to come from the interpolator's INL (0.68 steps) against a 1.6-step amplitude, but this was not isolated, and the symbol model must settle it at every corner with its own noise and jitter.

## Measuring the jitter transfer

`jitter_transfer` fits the sampling phase with a sine and a cosine at the jitter frequency, plus a constant and a slope, over the largest whole number of periods in the trace, and returns output over input as a complex number. `jitter_peaking_db` takes the largest magnitude over a sweep in any order, in dB, and never reports less than 0 dB. It refuses a sweep whose lowest frequency is more than 1 dB below the input, because such a sweep never reached the band that the loop tracks. An empty or short trace, fewer than four samples a period, or a sample that is not finite also fails.

A bench with one phase trace per jitter frequency calls

```cpp
double jtf_peaking_db(const std::vector<jaspra::JitterRun>& runs);
```

where each run holds the frequency, the input amplitude in steps, the time of the first sample on the input's sine, the sample interval (both in UI) and the unwrapped sampling phase in steps.

## Not run

The fast and slow phase tables, the lane's loaded phase per code, the real data pattern and the front end's noise were not run here. The tracking gains at Kp = 5/32 and 3/16 were run noise-free with the typical table at four input phases near code 0 (0.9 to 1.65 dB of peaking) and not with dither.
