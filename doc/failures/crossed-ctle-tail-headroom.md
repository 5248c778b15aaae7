# CTLE tails in triode at ss with low passives

At the two crossings of ss transistors with low passives, the tail under the low gate left too little room with ±400 mV at the pads (`benches/ctle_dc.sp`, schematic, c8f0e33 and again on 19da234). It kept 22 mV of Vds - Vdsat at slow_hot_rc_low and 31 mV at slow_cold_rc_low, against the 50 mV budget. The locked slow and slow_cold corners kept 62 and 59 mV.

## Cause

The tail reference passes (vdd - vgs)/rg through the 12 kΩ res_high_po `xrg`, so the tail current follows 1/R of the poly. The locked ss corners all pair ss with high passives, which gives the smallest current. With low passives the current is about 25% higher, and the stack has to carry it with the same gate voltage. An operating point at the -400 mV point of the sweep gives these for `xta` (19da234):

| Corner | Tail current (mA) | Vds (mV) | Vdsat (mV) | Margin (mV) |
|---|---|---|---|---|
| slow | 1.05 | 223 | 161 | 62 |
| slow_hot_rc_low | 1.33 | 201 | 179 | 22 |
| slow_cold | 1.03 | 161 | 102 | 59 |
| slow_cold_rc_low | 1.32 | 144 | 113 | 31 |

Vdsat grows with the current, and the tail node falls by 17 to 23 mV because the pair's vgs grows with it. The pair under the high gate keeps only 60 mV at slow_hot_rc_low, so the room cannot be moved from the pair to the tail by raising vcm.

## Fix

The tails and both tail references now use 4/0.5 units instead of 4/1, with the same counts and currents (d8c59eb). Vdsat of `xta` at the -400 mV point falls to 138 mV at slow_hot_rc_low and 83 mV at slow_cold_rc_low, and the tail node stays within 4 mV of where it was. The worst tail margin over the sweep is now 59 mV at slow_hot_rc_low and 61 mV at slow_cold_rc_low, and at least 86 mV at the locked corners.

The shorter tails have a lower output resistance, and with split tails it sits across RS. Alone it raised the DC gain by 0.1 to 0.2 dB and cut the peaking by 0.2 dB, so RS was lengthened by 2% (l = 5.1 to 5.25 µm, 723 to 741 Ω at typical), which brings the DC gain back within 0.06 dB at the locked corners. The replica in `ctle_bias` uses the same units, so cmref still tracks the tails.

We tried three ways of lowering Vdsat. The figures are the worst tail margin, the peaking from `benches/ctle.sp` at typical and the eye-node common mode at typical (schematic, scratch trees of 19da234 with only these edits).

| Tails and reference | Tail margin, slow_hot_rc_low (mV) | Tail margin, slow_cold_rc_low (mV) | Peaking at typical (dB) | Common mode at typical (V) |
|---|---|---|---|---|
| 128 and 8 units of 4/1 (before) | 22 | 31 | 6.74 | 1.256 |
| 192 and 12 units of 4/1 | 41 | 43 | 7.33 | 1.241 |
| 256 and 16 units of 4/1, rg 6% longer | 61 | 58 | 7.78 | 1.260 |
| 128 and 8 units of 4/0.5 | 59 | 61 | 6.54 | 1.255 |
| 128 and 8 units of 4/0.5, RS 2% longer (kept) | 59 | 61 | 6.70 | 1.255 |

More units of 4/1 put their drain area and overlap on the sources, where it adds to CS. Twice the units raised the peaking by 1 dB, so CS would have had to shrink, and a junction capacitance does not follow the MIM corner as CS does. The shorter units leave the source capacitance as it was.

## Cost

Any of these raises the tails' gm at the same current, by about a quarter, and with split tails the tail noise reaches the eye nodes below the zero. The output noise of the front end (`.noise` from the pads to the eye nodes, 1 MHz to 10 GHz, a scratch deck built from `benches/ctle.sp`, schematic) rose from 445 to 466 µV rms at typical, from 393 to 405 µV at slow_cold and from 472 to 494 µV at slow_hot_rc_low. The tails were already the largest source, about 60% of the noise power.

The replica's tail sits 10 to 60 mV higher in Vds than the CTLE's, and the shorter units are more sensitive to it, so cmref moved by up to 1.3 mV against the eye-node common mode at the cold corners (-4.6 mV at slow_cold, -6.0 mV at slow_cold_rc_low). The tail units have half the gate area, but their mismatch reaches the eye nodes in calibration as well as in operation, so the trims cancel it.
