# Slicer: unequal trim range for the two signs

The first trim reached +59.6 mV for code +31 but -66.7 mV for code -31. The line drivers sink the varactor gate current into the sign signal, and one sign came from an internal minimum inverter while the other came straight from the ts port, whose source was ideal in the bench. The higher line impedance on one side let the varactor gates follow the sum node and lowered their effective capacitance. ts is now buffered by two equal 1 um inverters and both line drivers sink into internal nodes. The two signs now agree within 0.2 mV.
