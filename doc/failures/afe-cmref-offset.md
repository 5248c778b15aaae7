# cmref sat 6 mV below the eye-node common mode

The first replica in ctle_bias had its one-eighth input device diode-connected at cmref, about 1.29 V, while the CTLE pair has its gates at vcm, 1.20 V. The replica's tail therefore sat 65 to 85 mV higher than the CTLE's, drew a few percent more current, and put cmref 6 to 10 mV below the eye-node common mode.

A 540 Ω strip between cmref and the replica device drops the replica gate by the same 87 mV. The error is now -1 to -4 mV at typical, slow and fast and -7 mV at slow_cold, where the CTLE tails sit nearest their knee.

When vcm moved to 5/7 of vdd, the pair's gates came to sit about 30 mV above the eye nodes instead of below them. The 540 Ω strip was removed, and the replica gate now takes a tap 200 Ω above cmref on its own load string.
