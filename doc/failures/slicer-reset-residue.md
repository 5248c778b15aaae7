# Slicer: reset residue

With 0.6 um reset pfets the regeneration node that had fallen to 0 V was still 21 mV below its partner at the next clock edge. This residue acted as about 10 mV of hysteresis, even with a symmetric load. The reset devices were widened (0.8 um on the regeneration nodes, 1.2 um on the sum nodes, which also carry the trim bank) and a pfet equalizer was added across each pair. The residue is now about 2 mV on the sum nodes with full trim and well below that on the regeneration nodes.
