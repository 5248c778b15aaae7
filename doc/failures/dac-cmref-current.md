# DAC mirror mismatch drew current from cmref

The first ladder drive was a plain pair of 1:1 copies of the 20 µA reference (W = 2 µm, L = 1 µm), one sinking at tap 0 and one feeding a diode-connected pfet whose copy sourced into tap 62. At typical the bench measured 0.63 µA flowing out of cmref into the ladder and 1.9 mV of mid-tap error through the 3 kΩ replica resistance.

The cause was channel-length modulation. The sink sat at 1.04 V (tap 0) while the other nfet copy sat at the pfet gate, 0.72 V, which at L = 1 µm is about 2.7% more current in the sink. The pfet diode sat at its full Vsg of about 1.1 V while the top source had only 0.3 V across it, which cost another 1 to 2%.

We fixed both halves. The two nfet copies now sit under 20/0.5 cascodes whose gates are both on tap 0, so their drains are within a few mV of each other (about 0.35 V). The pfet mirror is 300/3 (W/L 100, near weak inversion) and its gate is taken below a 32 kΩ res_high_po in the diode's drain, so the diode works at 0.2 to 0.65 V instead of its full Vsg. The cmref current is now 0.1 µA at typical and at most 0.25 µA over the corners. The cascodes cost about 7% of the current (18.5 µA instead of 20 µA), because the copies now work at 0.35 V. The ladder segment was lengthened to keep the LSB.
