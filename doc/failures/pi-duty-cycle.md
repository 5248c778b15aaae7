# Duty cycle pulled by P-heavy units

Sizing the unit PMOS for a linear phase curve made the mix node rise much faster than it falls, and with the first NAND ramp driver the clock was high for 63 to 65% of the period at typical. The rising edge is the one that matters for the slicers, so its timing had to stay where the INL tuning put it.

Fix: the ramp driver pull-up was widened (10 um against 2.5 um in the series pull-down), which speeds the rising ramp that sets the falling output edge only, and the first restore inverter has its threshold raised (2.5 um against 0.6 um). The duty cycle is within 2% of 50% at typical, and it still moves with temperature, to about 7% off at slow_cold.

The pull-up was later cut to 5 µm, because its fast return shortened the last step of every quadrant, and the restore PMOS went to 5 µm to pull the duty cycle back (`pi-quadrant-boundary-steps.md`).

With the buffered overlap gate (`pi-overlap-gate-load.md`) the clock was high for 54.9 to 59.2% of the period at slow and 46.5 to 48.1% at slow_cold, 9.2 and 3.6% from 50 at worst. The high time grows with temperature by about 11 points between those two corners, and neither knob below moves that spread, only its centre. We think it comes from the narrow unit NMOS, which pulls the mix node down and weakens at 125 °C, but this has not been isolated. Runs of the delay bench on that slice (schematic), high time over codes 0 to 16:

| Change | slow, % high | slow_cold, % high | typical, % high | Last step at slow, ps |
|---|---|---|---|---|
| none (restore PMOS 5 µm, pull-up 5 µm) | 54.9 to 59.2 | 46.5 to 48.1 | up to 53.0 | 13.1 to 13.3 |
| restore PMOS 4 µm | 56.5 to 60.9 | 47.9 to 49.6 | 52.1 to 54.2 | 13.1 to 13.3 |
| restore PMOS 7 µm | 52.4 to 56.4 | 44.2 to 45.8 | 49.2 to 51.1 | 13.1 to 13.3 |
| ramp pull-up 7 µm | 50.3 to 53.6 | 42.2 to 44.4 | | 11.7 to 11.9 |

Fix: the first restore PMOS is 7 µm, which puts slow and slow_cold about equally far from 50% and leaves the ramp return, and with it the last step at slow, as it was.
