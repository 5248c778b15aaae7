# Crosstalk closed the eye behind a wide CTLE

With RS = 700 Ω and CS = 0.30 pF the CTLE met the h1/h0 rule on the channel alone, but the model's eye at the worst aggressor delay was 39.0 mV at typical, 22.5 mV at slow_cold and -13.4 mV at fast, at the phase that the logic trains (the aggressors cost 69 to 119% of the quiet eye). Crosstalk at the eye nodes was 116 mV peak-to-peak at typical and 136 mV at slow_cold.

The cause was where the front end put its gain. The CTLE gain peaked at 2 GHz at typical and at 3 GHz at fast, and it was still 4 to 5 dB above its DC gain at 8 GHz at fast. The victim carries almost nothing above 1.5 GHz after 10 dB of channel loss, but the far-end aggressor is only 15 dB below it at 2 GHz, and the near-end aggressor is flat up to 8 GHz because its 40 ps edges reach the pads without the channel's loss. The fast corner was worst, because low poly and MIM move the zero and the output pole up together.

We moved the peak down to about Nyquist. CS went to 0.60 pF, which halves the zero, and two MIM plates across the eye nodes add about 0.26 pF a side in differential mode, so the gain from the pads to the eye nodes at 4 GHz fell from 5.3 dB to 0 dB at typical, with 5.2 dB left at 1 GHz. The pole is RC of the same kit resistors and MIM as the zero, so both move together over the corners. That left an eye of 47 to 75 mV at the worst delay at every corner at the trained phase, over 4,094 symbols. The worst window over every aggressor alignment was later found to be smaller (21 mV at slow), and a pole at the CTLE's gates followed (front-end note, section "Gate pole"). A larger output capacitance alone under-equalized every corner (the fast eye fell below zero with 0.2 pF a side and the old CS), so the zero and the pole have to be set together.

The eyes at the worst aggressor delay at the trained phase for the pairs we tried were these (mV, model evaluation on schematic pulses, blank where not run). The plates are the two MIM squares across the eye nodes. Where the logic lost lock when it was trained again at the worst delay, the figure is at the code it trained with the aggressors at zero delay.

| CS (pF) | Plates (µm) | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| 0.30 | none | 39.0 | 39.6 | 22.5 | -13.4 |
| 0.30 | 5.0 | 23.3 | | 48.5 | -19.4 |
| 0.40 | 3.6 | 59.3 | | 54.1 | 16.0 |
| 0.45 | 4.35 | 67.3 | | 64.8 | 26.4 |
| 0.55 | 5.0 | 66.5 | | 60.8 | 45.1 |
| 0.55 | 5.6 | | 49.6 | | 39.2 |
| 0.60 | 5.6 | 73.5 | 47.1 | 74.6 | 50.8 |
| 0.65 | 6.12 | | 32.1 | | 55.0 |

From 0.60 pF and 5.6 µm plates, more capacitance gains eye at fast and loses it at slow, and a smaller CS does the opposite, so we kept that pair.
