# Slicer: switched trim capacitors had no effect

MOS capacitors behind small series switches on the sum nodes hardly moved the offset. Behind an nfet switch, 0.64 fF and 2.56 fF gave 2.3 and 2.6 mV, and behind a pfet switch 9.8 and 12.1 mV, most of which came from the switch itself. The decision forms within about 30 ps of the clock edge. An nfet switch does not conduct until the sum node has fallen below about 1.1 V, and the series resistance of either switch keeps the capacitor from following in that time. The trim now uses pfet varactors whose channel sits directly on the sum node and whose gate is the trim line, so the capacitance is switched by the gate voltage and needs no series device.
