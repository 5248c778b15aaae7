# DAC switch trees settled too slowly

With minimum transmission gates (0.42/0.15 µm) in both five-level trees, a full-scale code step took 470 ns to settle to half an LSB at typical and more than 1 µs at slow_cold, into the 0.8 pF decoupling on each output.

The vtn tree carries taps between about 0.95 and 1.28 V. There the nfet has only 0.5 to 0.8 V of gate drive against a body-raised threshold, and the pfet has a Vsg close to its own threshold, so both devices are weak. A 1 µm gate measured 19 kΩ at 1.0 V at typical and 180 to 340 kΩ at 0.9 to 1.0 V at slow_cold, against 4 to 7 kΩ at 1.5 V.

The vtn tree now uses 4 µm gates, and a full-scale step settles in 96 ns at typical and 387 ns at slow_cold (bench cmref of 1.28 V). Wider gates give little more, because the ladder and the decap then set the time constant. The vtp tree also uses 4 µm gates, for the reason in `dac-kickback-imbalance.md`.
