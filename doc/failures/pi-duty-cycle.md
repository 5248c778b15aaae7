# Duty cycle pulled by P-heavy units

Sizing the unit PMOS for a linear phase curve made the mix node rise much faster than it falls, and with the first NAND ramp driver the clock was high for 63 to 65% of the period at typical. The rising edge is the one that matters for the slicers, so its timing had to stay where the INL tuning put it.

Fix: the ramp driver pull-up was widened (10 um against 2.5 um in the series pull-down), which speeds the rising ramp that sets the falling output edge only, and the first restore inverter has its threshold raised (2.5 um against 0.6 um). The duty cycle is within 2% of 50% at typical, and it still moves with temperature, to about 7% off at slow_cold.

The pull-up was later cut to 5 µm, because its fast return shortened the last step of every quadrant, and the restore PMOS went to 5 µm to pull the duty cycle back (`pi-quadrant-boundary-steps.md`).
