# Slicer: large trim steps at the carries of the doubled core

The first code sweep of the doubled comparator core at typical was monotonic, with no step between -0 and +0 and a mean LSB of 2.38 mV, but the steps at the carries into bits 2 and 4 (magnitude 3 to 4 and 15 to 16) were 3.25 mV on both signs, against 1.9 to 2.7 mV elsewhere. Within ±40 mV that is above 3 mV.

Bits 0 and 1 were short of their binary weight. Together they came out about 0.4 mV below what bit 2 asks of them, and the same shortfall appears again at every carry. Each of them is the difference of two varactors on opposite sum nodes (1.064 against 0.84 µm for bit 0), so a few nm of width move its weight by a few percent, and the doubling of the core kept the first cut's ratios rather than trimming them again.

We widened the selected-side varactor of bit 0 from 1.064 to 1.075 µm and that of bit 1 from 1.31 to 1.335 µm, which adds about 5% to each difference, and moved the common-mode varactors to the new means (0.96 and 1.09 µm). The same sweep now gives steps of 1.86 to 2.90 mV at typical (DNL -0.22 to +0.21 LSB) and ±74 mV of range.
