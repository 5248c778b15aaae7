# Select latch could not be written high

The first run of the four-slice delay bench put ck180b on top of ck0b instead of 500 ps after it. The operating point had left both select latches of that slice low, so it mixed ph0 and ph90 while its controls asked for ph180 and ph270, and it never recovered. A slice on its own showed the same thing for an ordinary step: with sel_a stepped from 0 to 1, the held node climbed to 0.62 V inside the pulse and fell back. The pass gate's PMOS only conducts while enb is low (about 45 ps at typical), and the keeper's NMOS held the node against it. At slow_cold it was worse: bothb fell through a stack of three 1 µm NMOS so slowly that the pulse became a runt (en reached 0.33 V) and no latch was written in either direction.

The code-step bench had not caught it, because it judged each step against the old and new phases it measured itself, and a slice stuck on a wrong input still steps cleanly between its own (wrong) phases.

Fix: the keeper is switched off while the latch is open (one series device on each side, gated by en and enb), the select pass gate is 0.84/1.68 µm, the bothb pull-down is 3 µm wide and the enb pull-down pair 6 µm. A slice that starts with both selects wrong now recovers in the first period, and sel_a steps both ways, at all four corners (a one-slice deck, schematic). The code-step bench now also fails when a judged one-code step does not move the phase by one step (within half a step).

The first wide bothb pull-down was one stack of three 3 µm devices. Its top device loads select_a through the Miller capacitance of a node that swings fully, while select_b drives a device in the middle of the stack, so the A path became slower than the B path. Quadrants alternated between 257.6 and 241.7 ps at typical and the DNL rose to 0.47 steps (0.86 at slow_cold). Two mirrored stacks of 1.5 µm load both selects alike and brought the typical DNL back to 0.18 steps. A stronger en inverter (10/5 µm) was tried as well and made no difference to the writes or to the DNL, so it stayed at 5/2.5 µm.

The keeper's NMOS side was later moved from enb to a local inverter of en, because enb rises before en falls and the keeper then pulled a fresh high write back down (`pi-select-feedback.md`).
