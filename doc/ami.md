# AMI library

The AMI library lets a board or package team run the Jaspra receiver behind their own channel. It is the symbol-by-symbol model with its front end replaced by a waveform: the host's waveform at the pads goes through the CTLE's response measured on the transistors, and the eight slicers, the threshold DAC, the interpolators and the clock-recovery logic act on the result exactly as they do in bench `model`. The library is `build/ami/jaspra_ami.so` (`make ami`), its parameter file is `ami/jaspra.ami`, and every figure of a corner comes from a corner file that bench `lane` writes at that corner.

## How it works

`AMI_Init` takes the impulse matrix at the pads, for a symbol at the outer level (+3 as 1.0): the victim's column, and either no aggressor or both, the far-end neighbour (PRBS9) first and the near-end one (PRBS11) second. The UI must be 500 ps and must hold a whole number of samples, at least 8. Init reads the corner file that `Corner_Data` names and refuses it unless it was measured at the corner that `Corner` names, and it refuses an unknown, repeated or out-of-range parameter. It returns every column of the matrix through the CTLE.

The corner file holds what the receiver needs behind the pads (slicer offsets, trim steps, the DAC's volts per code, the interpolator's delay per code, the clock-load corrections, the in-place threshold gain and the stated noise and jitter) and the CTLE's pulse. That pulse is the eye-node response to a one-UI, one-volt pulse driven onto the pads through 100 nF, with the slicers clocked as in the pulse run, because their evaluating pairs take 2% off the main cursor and 9.5 mV off the first post-cursor at typical against slicers held in reset. The slicers' kick ripple is taken out of its step response (failure note `doc/failures/ami-kick-ripple.md`). The library turns the pulse into a kernel for the host's sample interval through the step's running integral, which is exact for a waveform that is linear between samples, so 32 and 64 samples a UI give the same eye-node waveform within 0.011 mV in the tests.

`AMI_GetWave` adds the aggressors, convolves with the CTLE kernel, returns the eye-node waveform in place of the input and samples it at the slice clocks' instants. The aggressors send their patterns from `Far_Offset` and `Near_Offset` with `Aggressor_Delay`, and the run-ins say where the lane's symbol 0 sits in the host's waveform. With `PI_Code` and `DAC_Code` given, the library replays those codes and trims. With both at -1 it wakes the Verilated `rx_logic` at the waveform's first sample and lets it calibrate, search and track as in the model. Either way the state carries from one call to the next, so any block size gives the same decisions. `clock_times` holds the data sampling instants less half a UI, and `AMI_parameters_out` gives each data sample (time, noise-free eye-node value, decided level) and, in training, the lock state, the first locked cycle and the dwell code.

## Parameters

| Parameter | Meaning |
|---|---|
| Corner, Corner_Data | the corner, and the corner file measured there |
| PI_Code, DAC_Code | trained codes, or -1 and -1 for the logic to train |
| Trim_u0 .. Trim_e270 | trained trims, signed; 0 in training |
| Aggressor_Delay | seconds from a victim launch to the aggressors' launch of the same symbol |
| Far_Offset, Near_Offset | the PRBS9 and PRBS11 symbols sent with the victim's symbol 0 |
| Victim_Run_In, Aggressor_Run_In | victim symbols ahead of symbol 0 in the waveform, and aggressor symbols sent ahead of their offsets |
| Noise, Seed | the corner's stated noise and jitter on or off, and their seed |
| Report_Samples | list the data samples in `AMI_parameters_out` |

## The comparison with the transistors

Bench `lane` writes its corner file, the impulse matrix of its own channel at the pads (the pulse run's pad pulses, 64 samples a UI) and its symbols, and runs the library through pyibis-ami (`ami/run_ami.py`, which reads `ami/jaspra.ami` with pyibis-ami's parser and drives `AMIModel`) three times after the model's eye and before the transistor lane:

1. the lane's 127 symbols with their run-in at the lane's codes and alignment, which gives `ami_eye_*_mv` and `ami_symbol_errors`, and `ami_model_error_pct` against the model's eye on the same symbols;
2. the same at aggressor offsets (0, 0), which must give another eye (`ami_eye_other_offsets_mv`);
3. 48 µs of PRBS7 with noise and no codes, which must lock and dwell within two steps of the model's code (`ami_training_lock`, `ami_lock_time_us`, `ami_dwell_code`, `ami_dwell_steps_from_model`).

After the transistor lane the bench prints `ami_eye_error_pct`, the AMI eye against the transistor eye, which row `ami_agreement` holds within 20% at every corner. A failed check of runs 2 or 3 is written on stderr and leaves that figure out, so the row fails.

## Tests

`make test` runs the library's own unit tests (`tests/ami/test_view.cpp`): parameter and corner-file parsing and refusals, a known answer on a lossless channel at two CTLE gains, a wrong corner refused, agreement with the model's own samples to 1 µV on the lane's symbols with a run-in and both aggressors, and block sizes of 64, 77 and 1,000 samples giving the same decisions. `make ami-test` runs the library through pyibis-ami (`tests/ami/test_ami.py`) on cases that `build/ami/ami_cases` writes with the model's own code: the known answer, 1,000-sample blocks and 32 samples a UI against one block at 64, aggressor offsets (0, 0) against (478, 442), a slow corner asked of a typical file, a corner file without its end line, a parameter that the `.ami` file lacks, and training on 48 µs of PRBS7 to lock and the model's dwell code.

## Results

| Figure, clean-clone sign-off run of cb7f056 | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| AMI eye, upper, middle, lower (mV) | 118.7, 115.9, 66.5 | 125.0, 59.1, 92.3 | 60.2, 99.8, 139.5 | 54.7, 103.7, 96.2 |
| model eye on the same symbols (mV) | 63.5 | 57.7 | 56.9 | 52.7 |
| transistor eye, extracted afe (mV) | 61.8 | 62.9 | 59.4 | 52.8 |
| `ami_eye_error_pct`, against the transistors | 7.49 | 6.05 | 1.37 | 3.54 |
| `ami_model_error_pct`, against the model | 4.73 | 2.41 | 5.85 | 3.81 |
| AMI symbol errors | 0 | 0 | 0 | 0 |
| AMI eye at aggressor offsets (0, 0) (mV) | 94.6 | 109.3 | 93.7 | 95.0 |
| self-trained lock (µs into the preamble) | 13.77 | 13.77 | 14.30 | 13.50 |
| self-trained dwell code, and the model's | 49, 49 | 12, 12 | 10, 10 | 53, 53 |
| CPU of the three runs, with Python (s) | 4.4 | 4.7 | 4.9 | 5.1 |

The AMI eye is set by the same eye as the transistors' and the model's at every corner (lower at typical, middle at slow, upper at slow_cold and fast). The library's eye-node waveform is the pads' waveform through the CTLE's own response, where the model adds up eye-node pulses measured with the channel in place. At typical the two agree within 1% on the victim's main cursor and within 0.2 mV rms on the crosstalk pulses (kick-ripple failure note). We have not analysed the rest of the 2.41 to 5.85% between them. At aggressor offsets (0, 0) the eye is 42 to 85% larger than at the lane's alignment, which is the window that a library without the offsets would have judged (design review, case V9).

The first run of the whole chain, `signoff sim` of bench `lane` at typical on the working tree before 448948e, left the kick ripple in the CTLE's step and gave an AMI eye of 52.7 mV against the model's 63.5 mV (`doc/failures/ami-kick-ripple.md`).
