# Interpolator bench measured edges before the circuit settled

The delay bench first took the first output edge after 1 ns, then after 1.7 ns. Codes whose edge fell early in that window were measured on an edge caused by the first clock periods after the operating point, which gave a 20 ps error at one code at typical and up to 5 ps at the slow corner, where the ramps settle more slowly.

Fix: the bench now settles for 2.7 ns. A run with 3.7 ns of settling differs by less than 0.2 ps at every code at typical and at slow.
