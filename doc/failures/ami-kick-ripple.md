# AMI eye 17% under the model: the slicers' kick ripple in the CTLE step

## What was seen
The first run of the AMI library inside bench `lane` (`signoff sim` of bench `lane` at typical on the working tree before 448948e, extracted afe) gave an AMI eye of 52.7 mV against a model eye of 63.5 mV on the same symbols, codes and aggressor alignment, 16.95% apart. The pulses themselves agreed: the victim's pad pulse through the CTLE peaked at 0.282 V against the eye-node pulse's 0.285 V, and the crosstalk pulses matched within 0.2 mV rms.

## Cause
The CTLE's response is measured with the eight slicers clocked, as the eye-node pulses are, because their evaluating pairs take 2% off the main cursor and 9.5 mV off the first post-cursor against slicers held in reset. The clocked pulse is the step less itself one UI later, which cancels the kick ripple on the eye nodes everywhere but in the pulse's first UI. There it keeps the change of the ripple between the eye's level before the step and after it, because the slicers' decisions, and so their kicks, change with the level. Added up into a step, that change stays for ever: 55 mV/V peak to peak in the reconstructed step, where the transient's own step is flat at 0.83 V/V. The kernel cut from that step then ended in a jump of about 9 mV on the eye at 34 UI, and the waveform carried a ripple that no single pulse shows.

## Fix
`without_kick_ripple` (model/blocks.cpp) averages the ripple of one UI's period over the last 8 ns of the step, where the step is flat, and takes it out of the step from UI/4 after the launch on, in full from one UI, before the pulse is written into the corner file. Run again through the library on the same run's files, the AMI eyes became 118.7, 115.9 and 66.5 mV against the model's 118.3, 114.8 and 63.5 mV, 4.7% apart. Model test `kick_ripple_leaves_the_step_of_the_front_end` holds the known answer.
