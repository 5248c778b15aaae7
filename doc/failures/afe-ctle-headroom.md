# The CTLE tails left saturation with vcm at 2/3 of vdd

With the pads at ±200 mV a side about a centre tap at 2/3 of vdd, the tail under the low gate fell 50 mV into triode at slow and 33 mV at slow_cold (`benches/ctle_dc.sp`, Vds - Vdsat). The pair device under the high gate kept 113 mV at slow, so the stack had only 63 mV of room in all, against the 100 mV that two 50 mV margins need.

Raising vcm alone cannot fix this. The cascodes have their gates at vdd, so the pair's drains sit one cascode vgs (with body effect) below vdd, and every millivolt that vcm gains is taken from the high-side pair device. At 0.8 of vdd the gates would move up by 230 mV at 1.71 V and put that device deep in triode at slow.

We widened the stack instead and then placed vcm in the middle of it. The tails went from 64 to 128 units a side at half the current each, so their vdsat fell by about 30 mV. The steering switches went from 30 to 60 µm and the cascodes from 40 to 60 µm. That gave 148 mV of room at slow, and a centre tap at 5/7 of vdd splits it into 75 mV for the pair and 62 mV for the tail. slow_cold then keeps 59 mV on the tail, and typical and fast keep more than 100 mV everywhere.

The tail units were later shortened from 4/1 to 4/0.5. With low passives at ss the tails carry about 25% more current, and at slow_cold with low passives the tail kept only 31 mV (`doc/failures/crossed-ctle-tail-headroom.md`).
