# The CTLE over-equalized the channel

The first CTLE met its 8 to 11 dB peaking target with RS = 850 Ω and CS = 0.67 pF, and that was too much for this channel. At the pulse peak h1 was about -20% of h0 at typical and worse at slow_cold (design review, case E1), and the first post-cursor alone closed the outer eyes of the first lane.

We now set RS and CS from the pulse at the eye nodes (`benches/ctle_pulse.sp`), with the channel, the pads and the eight slicers in place. The rule is that h1/h0 stays within ±0.10 at every phase where h0 is within 10% of its peak. The corners pull in opposite directions. slow_cold (high poly and MIM, cold) over-equalizes, with the worst ratio at the peak, and fast under-equalizes, with the worst ratio about 1/8 UI early. The worst figures for the values we tried were these (schematic, eight slicers on the eye nodes).

| RS, CS | slow_cold | fast | typical h0 |
|---|---|---|---|
| 700 Ω, 0.35 pF | -0.119 | +0.070 | 277 mV |
| 700 Ω, 0.30 pF | -0.097 | +0.095 | 265 mV |
| 600 Ω, 0.38 pF | -0.065 | +0.110 | |
| 600 Ω, 0.34 pF | +0.059 | +0.133 | |
| 850 Ω, 0.24 pF | -0.129 | +0.081 | |

We kept 700 Ω and 0.30 pF, which meets the rule at all four corners and leaves L at 265 mV at typical. The margin is small (0.003 at slow_cold, 0.005 at fast), because h1/h0 already moves by about 0.1 across the span of phases, and the RC product of the zero spreads by about 1.7:1 over the corners.

This pair was later replaced. With both aggressors running its gain above 1.5 GHz passed too much crosstalk, and CS is now 0.60 pF with an output capacitance across the eye nodes (`doc/failures/ctle-crosstalk-bandwidth.md`).
