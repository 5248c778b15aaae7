# Top headroom below 200 mV at slow with a 1.28 V cmref

At slow (1.71 V, ladder 18% high) the static bench measures 180 mV across the top current source, short of the 200 mV asked for. The bench holds cmref at 1.28 V at every corner, so the top tap sits at 1.28 V plus 15.5 slow LSBs (16.2 mV each), 1.53 V.

This is a conflict of budgets rather than of the circuit. Keeping 200 mV at slow with cmref at 1.28 V needs an LSB of at most 12.8 mV at typical, and then full scale at fast is only 338 mV, which covers an outer level of 282 mV rather than 320 mV. We kept the LSB at 14.0 mV, the bottom of its range, which covers L up to 309 mV at fast.

The pfet source itself is not the problem. It is 300/3 and still delivers its current at 180 mV, since the cmref current at slow is only 0.12 µA.

The static bench now takes cmref from the real ctle_bias and loads the outputs with the eight slicers. At slow it gives cmref = 1.188 V and 280 mV of top headroom with the present front end, so no change to the DAC was needed.
