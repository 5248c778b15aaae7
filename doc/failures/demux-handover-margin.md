# Divider hand-over with 500 ps of setup

The first divider passed the ck0 state to ck180 and the ck270 state to ck90, each 500 ps later. At typical the worst hand-over had only 277 ps of setup (`div4_0` into the ck180 flop clocked by `div2b_180`), and at slow it would have fallen to roughly half of that. A missed hand-over does not give bit errors that look random: the copy lands one state late and the whole domain stays in the wrong word for as long as the lane runs.

The cause is that a 500 ps hand-over leaves 500 ps less the flop and buffer delay of the source for setup, while the hold side gets 500 ps plus that delay, so the margin is spent on the side that needs it least.

The chain was changed to ck0, ck270, ck180, ck90, with every hand-over 750 ps later. Where the chain wraps past a whole 1 ns cycle (ck270 to ck180 and ck180 to ck90) the copy takes the inverted divider outputs, which are the next state. The worst hand-over margin at typical rose to 388 ps and now sits on the hold side, which grows with the flop delay at the slow corners.
