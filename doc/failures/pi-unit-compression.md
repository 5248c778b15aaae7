# S-shaped phase curve with equal units

With 16 equal units the phase per code followed an S: steps of about 20 ps in the middle of a quadrant and 8 to 11 ps at its ends, for 0.9 to 2.5 steps of INL at typical. Driving the units with ideal triangle ramps gave the same shape, so the ramps were not the cause. The unit current compresses at large overdrive and the mix node lags by an amount that depends on the mix of A and B, so the first and last units of a quadrant move the edge less than the middle ones. A weak unit PMOS also made the curve lopsided (large steps at the start of a quadrant, small at the end).

Fix: the units are sized P-heavy (2.2 um against 0.42 um), which makes the curve symmetric, and the units near both ends of the thermometer are wider (1.86x at the ends down to 1.0x in the middle), which flattens it. The profile is symmetric (unit i equals unit 15-i) because odd quadrants switch the units in the opposite order. INL fell to 0.19 step at typical. The correction is fixed, so the residual grows at the slow_cold and fast corners (0.7 step), where the compression is weaker or stronger than at typical.

The end units were later cut to 1.5, because the first step of each quadrant must not exceed one step (`pi-quadrant-boundary-steps.md`).
