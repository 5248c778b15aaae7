# The threshold window could not start from a partway operating point

We cut the in-place threshold transient to a window around the switching point that the DAC bench predicts, which needs the eye nodes already near that level when the window opens. The first try started the transmitter at the window's level through the operating point, so that the deck could begin close to the switch. The eye then started at zero all the same, because the channel's 100 nF board coupling blocks DC and the operating point charges it to whatever the transmitter holds. The eye only reaches the level after the coupling has been driven by a change, as in a link.

The second try stepped the transmitter to the window's start level after the release and let the eye settle for 15 ns before the window. The gain came within 0.07% of the full ramp, but the deck ran 26.5 to 27.5 ns, which by an estimate from the time points would have made the longer thread of the block decks at slow_cold about 14 seconds longer than before, once the deck waits there for the DAC bench.

The deck now steps the transmitter within the first nanosecond to the level that the ramp from zero has at the release, holds it until the release and ramps on at the same slope, with the ramp shifted by whole clock periods so that each clock edge samples the eye where it did on the full ramp. The window opens at least 12 ns after the step, when the eye is within 0.45 mV of the ramp from zero. The gain is within 0.11% of the full ramp at every corner and the deck runs 23.5 to 24.5 ns (model note, and the README's CPU table for the clean-clone run of c8610fa). These trials were run by hand on the DAC and pulse figures of the clean-clone run of 55d0766, extracted afe, and were not committed.
