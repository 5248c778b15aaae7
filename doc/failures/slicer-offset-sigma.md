# Slicer: raw offset and slow decision above budget

The first comparator had a strong tail and 4/0.2 um input devices. Its sum nodes collapsed within about 20 ps, so the preamplifier gain was low, and a 1 fF imbalance on a sum node moved the offset by 41 mV. Ten mismatch seeds gave a sigma of 24 mV, about half of it from the 1.5 um cross-coupled nfets, whose threshold mismatch the kit model raises about twofold at this size. Wider input devices (4.5/0.2 um) and 2 um cross nfets brought it to 16.5 mV over 40 seeds, still above the 12 mV budget, and that cell took 307 ps to decide at slow against 300 ps.

Enlarging the input pairs alone made things worse. With 9/0.2 um pairs on the old 3.5 um tail the slow decision grew to 317 ps and the trim range fell from ±67 mV to ±28 mV, because the sum nodes carried more capacitance and the pairs ran at a higher gm/Id, which weakens the trim.

The fix was to double the width of every device in the comparator core, trim varactors and trim line drivers included, and keep the regeneration buffers and the SR latch. The current density and the sum-node ratios stay as they were, so the trim range and LSB hardly move, while the threshold mismatch falls by the square root of two. Over the same 40 seeds the sigma is 11.1 mV, and the slow decision is 285 ps. The price is 17 fF of input and 21 fF of clock capacitance a slicer, twice the old values, and about 466 uW at typical.
