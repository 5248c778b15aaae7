# Reference pass switch starved at slow_cold

The bench reference current reached the nbias diode through an nfet whose gate sat at vdd. At slow_cold that device has 0.83 V of gate drive against a threshold of about 0.91 V, so the iref pin climbed to several volts behind the ideal bench source and only 16.5 µA reached the diode. Every mirror of nbias then ran 17% low, and the DAC step fell to 12.8 mV (benches/dac.sp, slow_cold, schematic).

A pfet in parallel, gated by pd, now makes the switch a transmission gate. The DAC step at slow_cold is back to 15.06 mV with 467 mV of full scale, while typical (14.11 mV) and fast (12.19 mV) are unchanged (benches/dac.sp, schematic).
