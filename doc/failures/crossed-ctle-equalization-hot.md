# CTLE under-equalizes with ff transistors at 125 °C

At fast_hot_low (ff, 1.71 V, 125 °C, low passives) the worst h1/h0 over the span where h0 is within 10% of its peak was +0.132 (`benches/ctle_pulse.sp`, schematic, c8f0e33), against the ±0.10 rule. That was the CTLE with CS = 0.30 pF and no output capacitance. The locked fast corner gave +0.095 on the same measure.

## First analysis, on the old CTLE

Temperature was the cause, not supply. Two extra runs of the same bench, with corner files that are not kept in the tree, split the two:

| Transistors, vdd, temperature, passives | gm (mS) | RS (Ω) | gm·RS/2 | Zero (MHz) | Worst h1/h0 |
|---|---|---|---|---|---|
| ff, 1.89 V, -40 °C, low (fast) | 24.0 | 607 | 7.3 | 1013 | +0.095 |
| ff, 1.71 V, -40 °C, low | 21.4 | 607 | 6.5 | 1013 | +0.086 |
| ff, 1.89 V, 125 °C, low | 14.7 | 654 | 4.8 | 940 | +0.136 |
| ff, 1.71 V, 125 °C, low (fast_hot_low) | 13.3 | 654 | 4.3 | 940 | +0.132 |
| ss, 1.71 V, 125 °C, low (slow_hot_rc_low) | 13.6 | 649 | 4.4 | 948 | +0.084 |

gm is that of one pair device with the pads at rest, and RS and a 12 × 12 µm CS were measured alone at each corner. Hot, the ff pair loses about 40% of its gm, so the boost above the zero falls while the zero barely moves.

## Rerun on the present CTLE

Since 46189a7 the CTLE has CS = 0.60 pF and about 0.26 pF a side across the eye nodes, so its gain peaks near Nyquist. We reran the bench at every locked and crossed corner on 19da234, and again on d8c59eb after the tail change of `doc/failures/crossed-ctle-tail-headroom.md` (schematic, one run a corner, figures after the change):

| Corner | h0 (mV) | h1/h0, 1/8 UI early | h1/h0 at the peak | h1/h0, 1/8 UI late | Worst over the span |
|---|---|---|---|---|---|
| typical | 276.0 | +0.018 | -0.018 | -0.037 | +0.113 |
| slow | 316.0 | +0.067 | +0.006 | -0.033 | +0.164 |
| slow_cold | 318.0 | +0.022 | -0.026 | -0.055 | +0.114 |
| fast | 236.1 | +0.024 | +0.018 | +0.008 | +0.111 |
| fast_hot_low | 220.8 | +0.055 | +0.024 | +0.008 | +0.152 |
| fast_hot_low_rc_high | 291.3 | +0.083 | +0.024 | -0.013 | +0.175 |
| slow_hot_rc_low | 239.2 | +0.032 | 0.000 | -0.017 | +0.137 |

Before the tail change, fast_hot_low gave +0.053, +0.021, +0.004 and +0.153 in the same columns. The change moved h1/h0 at the peak by 0 to +0.008 at the eleven corners.

At the peak and 1/8 UI either side, |h1/h0| stays within 0.083 at every locked and crossed corner. Over the whole span, on the other hand, the worst ratio now lies above 0.10 at every corner, locked ones included, and always on the early side of the peak. With the old CTLE the span figure stayed inside ±0.10 at the locked corners, so it served as a safe stand-in for the trained phase. With the present one it does not, and the rule is judged at the phase that the logic trains (`doc/blocks/afe.md`, section CTLE). We therefore ran the model bench (`rxbench model`) on d8c59eb at every locked and crossed corner. Its logic trained at h1/h0 of +0.059 at fast_hot_low_rc_high, the largest of the eleven corners, +0.041 at fast_hot_low, and between -0.001 and +0.042 at the others (slow has +0.042). Every corner trained without a lock loss and gave no symbol error in the ppm runs, and the eye with the aggressors at their worst delay was 50.6 and 47.9 mV at the two hot ff corners (`doc/crossed_corners.md` has every corner).

## Outcome

No change was made to the CTLE for this item, because the present CTLE meets the rule at the trained phase at every corner. The worst is fast_hot_low_rc_high, with 0.041 to spare. A bias whose gm·RS/2 holds better with temperature was not tried, because the peak ratio at fast_hot_low (+0.024) is already within 0.006 of the cold fast corner. The span figure would need the CTLE set again against the eyes with the aggressors running, which is where CS and the output capacitance were chosen.

The part that separated fast_hot_low from slow_hot_rc_low on the old CTLE was not found. On the present one the two still differ by about 0.02 at every phase.
