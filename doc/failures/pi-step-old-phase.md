# Code-step bench read an unsettled old phase

At typical `benches/pi_step.sp` failed five judged steps (31 to 32 and 47 to 48 at two launch times each, 63 to 0 at one) that moved the phase by 3.6 to 5.5 ps. The new phase was in fact right. In every case the step before, an unjudged jump of 16 codes that changes a select, had been launched into the latch pulse. It then took effect one period late, and in its first period the new input rose about 300 ps late, so its ramp fell only part of the way. The ramp's next high level was about 50 mV higher than in steady state, and the rising edge one period later came 6 ps late. That edge was the last one before the next launch, which the bench takes as the old phase of the judged step.

For example, with the jump 15 to 31 launched at 299.875 ns, the edge at 302.205 ns was 6.1 ps later than the settled phase of code 31 (302.199 ns), and the judged step 31 to 32 then measured 5.5 ps instead of 12.8.

Fix: every unjudged step holds 2 ns longer than the 3.125 ns of a judged one. The extra time is a whole number of nanoseconds, so every judged step still meets all eight launch times. The judged steps and both rules are unchanged. The bench also exits non-zero when an output period lands more than one step beyond the line, so that the crossed-corner runner sees that failure.

A code loop never makes such a jump, and a one-code step that changes a select carries no weight on the switched input, so the late ramp does not reach the output there.
