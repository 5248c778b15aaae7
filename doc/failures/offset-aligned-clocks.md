# Offset bench: full-scale trim too large with the clocks aligned

The first offset bench clocked all eight slicers on one edge, each run starting from the operating point, so that every run gave one decision per slicer. With every slicer at code +31 or -31 it measured 93 to 106 mV of trim range on one sample, against 72.8 mV on the slicer bench. Eight slicers with the same trim and the same clock edge kick the eye nodes together during evaluation, so each one saw the others' trim as an input as well as its own. The offsets at code 0 were shifted in the same way by the decisions of the other seven. The bench now clocks the slicers on the four phases of `rx_top`, one decision a nanosecond each, and reads them along a ramp of the eye probe. The same circuit then gives 66 to 71 mV.
