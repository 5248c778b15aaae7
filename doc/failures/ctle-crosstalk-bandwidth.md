# Crosstalk closed the eye behind a wide CTLE

With RS = 700 Ω and CS = 0.30 pF the CTLE met the h1/h0 rule on the channel alone, but the model's eye at the worst aggressor delay was 39.0 mV at typical, 22.5 mV at slow_cold and -13.4 mV at fast, at the phase that the logic trains (the aggressors cost 69 to 119% of the quiet eye). Crosstalk at the eye nodes was 116 mV peak-to-peak at typical and 136 mV at slow_cold.

The cause was where the front end put its gain. The CTLE gain peaked at 2 GHz at typical and at 3 GHz at fast, and it was still 4 to 5 dB above its DC gain at 8 GHz at fast. The victim carries almost nothing above 1.5 GHz after 10 dB of channel loss, but the far-end aggressor is only 15 dB below it at 2 GHz, and the near-end aggressor is flat up to 8 GHz because its 40 ps edges reach the pads without the channel's loss. The fast corner was worst, because low poly and MIM move the zero and the output pole up together.

We moved the peak down to about Nyquist. CS went to 0.60 pF, which halves the zero, and two MIM plates across the eye nodes add about 0.26 pF a side in differential mode, so the gain from the pads to the eye nodes at 4 GHz fell from 5.3 dB to 0 dB at typical, with 5.2 dB left at 1 GHz. The pole is RC of the same kit resistors and MIM as the zero, so both move together over the corners. The eye at the worst delay is now 47 to 75 mV at every corner at the trained phase (`doc/blocks/afe.md` has the figures). A larger output capacitance alone under-equalized every corner (the fast eye fell below zero with 0.2 pF a side and the old CS), so the zero and the pole have to be set together.
