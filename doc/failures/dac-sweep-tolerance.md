# Code sweep reported false DNL

The first code sweep in `benches/dac.sp` showed steps of 1.3 mV too large at codes 8 and 24 and too small at 7 and 23, about 0.1 LSB of DNL. Those are the codes where four bits change together.

The switch-tree nodes carry no DC current, and the default reltol of 1e-3 lets Newton stop within about 1.3 mV of a 1.3 V node when each point starts from the previous one. The bench now sets `reltol=1e-5` for the DC sweep, and the DNL dropped to about 0.001 LSB. The settling transient returns to the default.
