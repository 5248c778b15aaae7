# Slicer: raw offset above budget

The first comparator had a strong tail and 4/0.2 um input devices. Its sum nodes collapsed within about 20 ps, so the preamplifier gain was low, and a 1 fF imbalance on a sum node moved the offset by 41 mV. Ten mismatch seeds gave a sigma of 24 mV, about half of it from the 1.5 um cross-coupled nfets, whose threshold mismatch the kit model raises about twofold at this size. Wider input devices (4.5/0.2 um) and 2 um cross nfets brought it to 16.5 mV over 40 seeds. This is still above the 12 mV budget. The four input devices alone account for 11.5 mV, and enlarging them further would take the input capacitance above 10 fF.
