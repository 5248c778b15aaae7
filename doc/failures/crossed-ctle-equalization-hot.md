# CTLE under-equalizes with ff transistors at 125 °C

At fast_hot_low (ff, 1.71 V, 125 °C, low passives) the worst h1/h0 over the span where h0 is within 10% of its peak is +0.132 (`benches/ctle_pulse.sp`, schematic, c8f0e33), against the ±0.10 rule. h0 is 207 mV. The locked fast corner (ff, 1.89 V, -40 °C, low passives) gives +0.095, which was already close to the limit.

Temperature is the cause, not supply. Two extra runs of the same bench, with corner files that are not kept in the tree, split the two:

| Transistors, vdd, temperature, passives | gm (mS) | RS (Ω) | gm·RS/2 | Zero (MHz) | Worst h1/h0 |
|---|---|---|---|---|---|
| ff, 1.89 V, -40 °C, low (fast) | 24.0 | 607 | 7.3 | 1013 | +0.095 |
| ff, 1.71 V, -40 °C, low | 21.4 | 607 | 6.5 | 1013 | +0.086 |
| ff, 1.89 V, 125 °C, low | 14.7 | 654 | 4.8 | 940 | +0.136 |
| ff, 1.71 V, 125 °C, low (fast_hot_low) | 13.3 | 654 | 4.3 | 940 | +0.132 |
| ss, 1.71 V, 125 °C, low (slow_hot_rc_low) | 13.6 | 649 | 4.4 | 948 | +0.084 |

gm is that of one pair device with the pads at rest, and RS and the 12 × 12 µm CS were measured alone at each corner. Hot, the ff pair loses about 40% of its gm, so the boost above the zero falls while the zero barely moves. The pulse then keeps more of its first post-cursor, and the worst phase is at the early end of the span, as at fast. Note that slow_hot_rc_low has about the same gm·RS/2 and zero and still passes, so the loss of gm is not the whole story. The part that separates the two hot corners has not been found.

The rule was closed on the four locked corners with only 0.003 and 0.005 to spare, and this crossing lies outside the fast end of that window. Moving CS or RS alone cannot help, because slow_cold sits at -0.097 on the other side. This is not fixed here, because `ctle` belongs to the front end. The peaking has to depend less on temperature, or the window has to come from elsewhere, for example a trimmed RS or CS.
