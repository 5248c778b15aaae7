# The in-place threshold ramp missed the planted DAC fault's threshold

The first in-place threshold transient ramped the victim's transmitter from 0.40 to 0.95 of its +3 level, so that the eye nodes rose from about 145 to 340 mV, around the upper threshold of a working DAC at code 14 at every corner. In the clean-clone run of commit 23702b3, planted fault `dac_segment_length` (ladder segments a tenth as long) put that threshold far below 145 mV. The u0 slicer then decided high from the first edge, the deck found no switch from three lows to three highs, and bench `model` stopped with an error at every corner before it printed `ppm_errors`. The sign-off counted the fault as not caught, because its row gave no value rather than a missed one, and the run ended SIGNOFF FAIL. The other rows of that run were met as before.

The ramp now starts from zero, so it passes the threshold wherever the DAC puts it, at about 8.5 mV a nanosecond instead of 5. With the fault applied to a copy of commit 181f129, bench `model` at typical (`signoff sim`, schematic) printed 2,000,000 errors in `ppm_errors`, and on the tree itself the in-place gain at slow_cold moved from 0.981 to 0.993 with the same trained DAC code (15).
