# Ladder current 17% low at slow_cold

With nbias taken from the real `ctle_bias`, the DAC bench at slow_cold drew 30.3 µA of supply against 36.3 µA with the bench's own reference diode, and the LSB fell from 15.2 to 12.7 mV. The DAC was not the cause.

In `ctle_bias` the bench current reached the 2/1 µm reference diode through a series nfet alone (`xpass`, 2/0.15 µm) whose gate is pdb, so at vdd. The diode sits at 0.88 V, so the switch had only 0.83 V of gate drive at 1.71 V, while its threshold with 0.88 V of source-to-body bias is 0.91 V at ss and -40 °C. The switch could not pass 20 µA. In the bench the ideal current source then drove the iref pin up to 5.4 V, and only 16.5 µA reached the diode. At slow the pin reached 3.2 V and 19.9 µA got through. At typical and fast it sat at 1.05 and 0.88 V. We checked this with an operating point of `ctle_bias` alone beside a plain 2/1 µm diode at 20 µA, on both committed versions of the block. At slow_cold the two diodes then differ by 23 mV in gate voltage.

The error was real and was not confined to the DAC. Every mirror of nbias, including the CTLE tails, ran 17% low at slow_cold. A real reference source would also not have followed the pin to 3 or 5 V, so even at slow less current would have arrived than the bench showed.

A pfet in parallel, gated by pd, made the reference pass switch of `ctle_bias` a transmission gate, which fixed it. With 20 µA in the diode the DAC bench with the bench diode gave an LSB of 15.2 mV and a full scale of 471 mV at slow_cold.
