# The interpolator bench lost its edge at slow_cold under the sign-off only

Inside the sign-off, `benches/pi.sp` found no falling edge before the first rising edge at 11 of 64 codes at slow_cold, while the same deck run with `benches/run.sh` passed. The output of the slice stayed low for the first 2.6 ns at codes 53 to 58 and then ran normally, so the 2.7 ns of settling in the bench was not enough.

The bench started from a DC point with pd low and the control latches shut. A held select node then has nothing but its weak keeper to set it, and the solver is free to leave it at the keeper's balance point near mid-rail. Both pass gates of that input conduct, the selected phase hardly swings, no latch pulse follows, and only the keeper's slow regeneration at -40 °C gets the slice going. The sign-off runs ngspice in its HSPICE-compatible mode, which lands on that balance point at these codes; the default mode did not.

The chip never starts that way, because the wake-up holds pd until the supplies settle and pd keeps the latches open. The bench now does the same for its first 300 ps, so every held node starts from its code. Run outside the sign-off, `benches/run.sh` now uses the same simulator mode as the sign-off, so both see the same circuit. At slow_cold, in that mode, the bench gives INL 0.80 and DNL 0.44 steps with every edge present (`benches/run.sh benches/pi.sp slow_cold`, schematic).

The bench now releases `pd` after 20 ps. What matters is that the operating point is taken with `pd` high.
