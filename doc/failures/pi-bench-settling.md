# Interpolator bench measured edges before the circuit settled

The delay bench first took the first output edge after 1 ns, then after 1.7 ns. Codes whose edge fell early in that window were measured on an edge caused by the first clock periods after the operating point, which gave a 20 ps error at one code at typical and up to 5 ps at the slow corner, where the ramps settle more slowly.

Fix: the bench now settles for 2.7 ns. A run with 3.7 ns of settling differs by less than 0.2 ps at every code at typical and at slow.

On the slice with the weak ramp pull-up (`pi-quadrant-boundary-steps.md`) 2.7 ns was no longer enough. Against a run with 10.85 ns a code, the low codes of quadrant 0 and codes 57 to 63 were up to 0.36 ps late at typical, 1.04 ps at slow_cold and 3.3 ps at slow. The first two edges after `pd` are always far off (up to 190 ps at typical), because the ramps start from vdd.

Fix: the bench now keeps the slice running and walks each quadrant through the latches in one transient, 2 ns a code, and measures every code on its second edge after the write (the first carries up to 0.23 ps of the previous code). It agrees with the 10.85 ns run within 0.02 ps at every code at typical and slow_cold, and it costs 116 to 137 CPU-seconds a corner instead of 280 to 323.
