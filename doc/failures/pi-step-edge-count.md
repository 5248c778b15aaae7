# Code-step bench lost its last edge

The first code-step bench counted the output crossings with vector arithmetic and then fetched each one with `meas ... rise=k td=...`. The two counts disagreed by one, the last fetch kept the previous value, and the bench reported a 64-step jump (one missing period) that was not in the waveform.

Fix: the bench walks the output once in the control loop and interpolates every vdd/2 crossing itself, so there is one count only. A waveform dump of the same run showed 149 rising edges and a largest jump of 3 steps, which the new bench reproduces.
