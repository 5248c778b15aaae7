# Select latch left half written

In `benches/pi_step.sp` at slow_cold, on the slice of 19da234, the launch of the step 47 to 48 at 265.5 ns met the latch pulse. The held node of the A select ended the pulse at 0.46 V, both pass gates of that input conducted, and no latch pulse followed for five periods. The judged step after it moved the phase by -53.5 ps (3.4 steps). At typical every select written high reached the rail inside the pulse and then fell back to 1.35 to 1.46 V as the latch closed, and it took the long keeper most of the next period to pull it up again.

Two things were wrong in `pi_select`. First, enb rises about 60 ps before en falls, so for that time only the NMOS pass device holds a high write, and the NMOS side of the keeper (switched on by enb) came back while its gate, sb, was still high. The minimum sb inverter drove about 15 fF of pass gates and keeper gates and had not flipped yet. Second, the 0.42/1 µm keeper was far too weak to resolve a node near mid-rail within a period at -40 °C, and a launch that meets the pulse leaves exactly such a node.

Fix: the feedback uses minimum-length devices, so it regenerates a partial write within tens of picoseconds once the latch shuts. It is still off while the latch is open, and its NMOS side now comes back from a local inverter of en, after both pass devices are off. The sb and sl inverters are 2.52/1.26 µm.

Upsizing sb alone was tried first. The pass gates driven by sb and sl then bounced unequally on every phase edge, which moved ph0 against ph180 and gave quadrants of 242.6 and 258.1 ps at slow (INL 0.69, DNL 0.55 steps). With sl the same size as sb the quadrants were even again (INL 0.42, DNL 0.50 at slow, schematic, before the boundary change in `pi-quadrant-boundary-steps.md`).

With the buffered overlap gate (`pi-overlap-gate-load.md`) the pulse closes about 50 ps later, and at slow_cold the step 48 to 47 launched 0.75 ns into the period met its end. The bench then failed with one period 1.22 steps beyond the line. On the waveforms the A select was written high while en was still high but enb had already risen above the PMOS threshold, about 90 ps before en fell. The NMOS pass device alone carried the write up to about 1.0 V and no further. That is close to the trip point of the held node and its feedback at -40 °C, and the node then sat between 0.75 and 1.0 V for more than 500 ps. Both pass gates conducted, ramp A lost its edge, and the one unit on A held the mix node back.

Fix: the PMOS pass device now switches on enl, the local inverter of en (1.68/0.84 µm, up from minimum). It therefore stays on until en has fallen, and a write that starts inside the pulse reaches the rail. On a one-step copy of the bench at slow_cold, 48 to 47 launched every 5 ps from 0.70 to 0.87 ns into the period now lands at most 0.74 steps beyond the line (at 0.835 ns), against 1.22 at 0.75 ns before. The `enb` input of `pi_select` is gone.
