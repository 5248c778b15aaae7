# Five-micron fingers took the slow_cold eye below its limit

The first committed draw (3701b24) built the signal pair, the dummy pair, the cascodes and the steering switches from units of two 5 µm fingers. It passed DRC and LVS, and its extracted CTLE lost 0.5 dB of DC gain at fast and gained 0.15 to 0.25 dB at the other corners against the schematic. Bench `lane` on that tree (`signoff sim`, extracted afe) gave model eyes at the worst aggressor alignment of 50.3, 49.8, 38.4 and 54.3 mV at typical, slow, slow_cold and fast, against 70.7, 49.0, 62.5 and 49.4 mV on the schematic before the layout. At slow_cold the upper eye was below the 40 mV of row `eye`. We stopped those lanes before their transients ended.

The wiring was not the main cause. The kit's nfet_01v8 models are binned by width, and at L = 0.15 µm one bin runs from 5 to 7 µm and the next from 7 to 100 µm. The schematic's 60 and 80 µm devices sit in the upper bin, while every drawn 5 µm finger is simulated in the lower one, with its own threshold and mobility. The schematic alone, with those eight devices written as 5 µm units, gives the extracted DC gain to the hundredth of a dB at typical and at fast (-1.43 and -1.78 dB, `benches/ctle_gain.sp` on an edited copy of the netlist of 3701b24 that was not committed), while 10 µm units give the schematic's own figures.

We redrew the five rows from single 10 µm fingers (eab4910), so that each drawn finger is simulated in the schematic's bin and has the schematic's drain and source areas. The rows grew from 9.4 to 14.6 µm, and the core from 47 to 73 µm in height. On the new draw the extracted DC gain equals the schematic's at every corner, and bench `model` gives 64.1 mV at typical and 56.4 mV at slow_cold at the worst alignment (`eye_worst_alignment_mv`, model, extracted afe). Its slow eye was still short, which the plate sizes of the front-end note, section Layout, then mended. The lane figures of the sign-off run are in the README.
