# CTLE tails in triode at ss with low passives

At the two crossings of ss transistors with low passives, the tail under the low gate leaves too little room with ±400 mV at the pads (`benches/ctle_dc.sp`, schematic, c8f0e33). It keeps 22 mV of Vds - Vdsat at slow_hot_rc_low and 31 mV at slow_cold_rc_low, against the 50 mV budget. The locked slow and slow_cold corners keep 62 and 59 mV.

The cause is the tail reference. It passes (vdd - vgs)/rg through the 12 kΩ res_high_po `xrg`, so the tail current follows 1/R of the poly. The locked ss corners all pair ss with high passives, which gives the smallest current. With low passives the current is about 30% higher, and the stack has to carry it with the same gate voltage. An operating point at the -400 mV point of the sweep gives these for `xta`:

| Corner | Tail current (mA) | Vds (mV) | Vdsat (mV) | Margin (mV) |
|---|---|---|---|---|
| slow | 1.11 | 224 | 161 | 63 |
| slow_hot_rc_low | 1.43 | 201 | 179 | 22 |
| slow_cold | 1.11 | 161 | 102 | 59 |
| slow_cold_rc_low | 1.44 | 144 | 113 | 31 |

Vdsat grows by 11 to 18 mV with the square root of the current. The tail node falls by 17 to 23 mV because the pair's vgs and the steering switch drop grow with it. The pair under the high gate keeps 61 mV at slow_hot_rc_low, so the room cannot simply be moved from the pair to the tail by raising vcm.

This is not fixed here, because `ctle` belongs to the front end. The tails must be sized for the current at low passives. Since Vdsat goes with the square root of current over width, about 45% more tail units would bring it to 94 mV at slow_cold_rc_low and 149 mV at slow_hot_rc_low, which leaves 50 mV at both if the tail node stays where it is. A tail current that does not rise with low poly would also do it, but the load drop then no longer follows the load resistors.
