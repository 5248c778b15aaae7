# Pad sweeps at fast took minutes

The first clamp-table sweeps carried the whole eye-node load of bench `rl`, as the operating point and AC runs do. At typical and slow a sweep of one pad over 187 points took 31 to 46 s, but at fast every point fell back to gmin stepping and the sweep took 3 min 54 s, so `ibisgen` took 5 min 39 s for the three corners on two cores. Raising `itl2` to 300 made it slower, and `rshunt` and KLU did not remove the stepping.

The stepping comes from the afe itself at fast: a sweep of the afe alone, without the ESD cells and the eye-node load, still needed it at every point, while the ESD cells with a plain 50 Ω resistor did not. The eight slicers and the window comparator multiply its cost, because every gmin step solves them too.

The DC sweeps now leave the slicers and the window comparator out. Their inputs are gates, so they carry no DC current and cannot move the pad's current, and with and without them the sweeps at typical and fast agreed to the last digit that `wrdata` writes. A fast sweep takes 33 s and `ibisgen` 71 to 77 s. The operating point and the AC runs keep the whole load.
