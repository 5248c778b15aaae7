# The model's eye error moved with the aggressor delay

At the aggressor delay that the lane bench picks, the model's worst eye at typical was within 1 % of the transistor lane's, but at other delays it was several percent off. To see why without running the lane, `xtalksweep` runs the front end alone (channel, pads, `afe` and the eight slicers, clocked as in the model's pulse transient) on the lane's 127 symbols at eight delays and reads it at the model's own instants (model note, section "Crosstalk sweep"). On the pulses of commit 475e083 the worst eyes differed by 0.37 to 3.89 % over the delays, and by 1.75 % with the aggressors quiet. The samples differed by 2.2 to 2.7 mV rms and by up to 7.1 mV (schematic, typical).

## Cause

Two faults in how the pulses were taken from the step transient, neither of them in the crosstalk itself.

The clocked slicers leave a sawtooth of about 1.2 mV peak to peak on the eye nodes, one drop at each of the four slice clock edges, so its period is a quarter of the clock period. The pulse reader of the time (`pulse_from_step`, since merged into `clocked_pulse`) took the step's value at launch as the level one UI earlier for the whole first UI, so every pulse then carried that sawtooth, less its value at launch, in its first UI. The far-end pulse had 0.7 to 1.1 mV there, although its crosstalk only arrives after the channel's flight time of about 1.4 ns. A model sample reads each aggressor's first UI at its cursor -3, at a point that moves with the delay. The false cursor was therefore about 1.1 mV at delays of 0, 62.5, 187.5, 250 and 312.5 ps and about 0.3 mV at 125 and 375 ps. The transient's crosstalk (the run at a delay less the quiet run) differed from the model's by 1.0 mV rms at every delay. A fit of a correction pulse to that difference gave -1.07 mV at 125 and 375 ps after launch for both aggressors at every delay, and took the difference down to 0.3 mV rms.

The victim's pulse was cut 7 ns after launch, where it was still 1.6 mV and fell by only 13 % a UI. The missing tail left a slow wander of up to 6.6 mV on the quiet samples. That error is the same on a symbol at every delay, but the worst eye falls on other symbols at each delay, so it also moved the eye error with the delay.

## What it was not

Each of these was tested against the same front-end transients (typical, schematic).

| Hypothesis | Run | Result |
|---|---|---|
| aggressor steps at another clock phase than in operation | pulse transient with both aggressor steps 125 and 250 ps later | pulses within 0.45 mV of those at the usual phase once the sawtooth is cancelled, worst eye within 0.3 % |
| pulse grid of 1/64 UI | the same step transient resampled at 1/256 and 1/16 UI | worst eye within 0.03 % and 0.2 % |
| nonlinearity at the eye nodes, victim and aggressor | fit of the crosstalk error at 0 ps against each aggressor's contribution times the victim's level and its square | those terms below 5 % of the crosstalk, and the fit left 0.88 of 0.99 mV rms |
| step ceiling of 10 ps in the pulse transient | the clocked pulse run of the fix again at a 5 ps ceiling | pulses within 0.93 mV (victim) and 0.30 mV (aggressors), worst eyes within 1.01 % in place of 0.91 % |
| superposition of victim and aggressors | the front end at 0 ps with the victim quiet | the run with all three lanes less the quiet run within 0.90 mV of it on every sample, worst eyes 0.17 % apart |
| aggressor receiver loads | none, because the pulse transient, this front end and the lane all take them from `lane_surroundings` | they cannot differ between model and circuit |

## Fix

`clocked_pulse` (`model/blocks.cpp`) takes each pulse as the eye-node waveform less itself one UI earlier, before launch as well as after it. The UI holds two periods of the sawtooth, so it cancels everywhere. The victim's pulse is now kept for 17 ns, where it is below 0.1 mV, and the clocked run lasts 35.5 ns in place of 25.5 ns. The two pulse runs took 155 CPU-seconds at typical in place of 119.

## Result

With both changes the worst eyes agree within 0.59 % at every delay and within 0.91 % with the aggressors quiet, and the samples within 0.4 to 0.7 mV rms and 2.1 mV at most (`xtalksweep run` on the working tree of 677b596, schematic, typical). The model note gives the table before and after. Each change alone was not enough. On the same transients, the sawtooth cancelled with the victim still cut at 7 ns left errors of up to 2.28 %, and the longer victim with the flat level at launch up to 2.47 %.
