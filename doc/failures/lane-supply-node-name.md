# Lane ran unpowered: supply node named like a parameter

The first transistor lane at typical ran to the end with 90 symbol errors, every clock sitting near 0.93 V and the supply drawing about 1 µA. The operating point listed a node called `{vdd}`. In ngspice 45, an instance line with more than about 130 nodes has any node that shares its name with a `.param` (here `vdd`, which the corner header defines) rewritten as the expression `{vdd}`, so every `vdd` pin of the `rx_top` instance landed on a new floating node. A 177-port toy subcircuit shows the same at 140 nodes and not at 100.

Fix: the lane bench program names its supply net `vpwr`. Block benches with short instance lines are not affected, but no deck should name a net after a corner parameter.
