# The upper cm_window threshold sat at 0.88 of vdd

In the first cm_window the comparator loads were 1/1 pfets and the inputs 2/1 nfets. The pfet diode needed 1.1 V of source-gate voltage at 1.25 µA, so it held its drain near 0.67 V while the tail node sat at 0.55 V. The input device on that side was in triode, its current fell, and the upper threshold moved from the 1.42 V tap to 1.58 V (typical). A cold start would still have read high, but the window was far wider than we meant.

We changed the loads and the inputs to 4/0.5. The diode now sits near 0.8 V, the amplifier's output swings fully within 20 mV of the tap, and the upper threshold measures 0.79 of vdd at typical and 0.79 to 0.81 over the corners.
