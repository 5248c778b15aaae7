# Supply ripple above 30 mV at typical

The first version of the supply bench drew the demultiplexer current as a 2 pC pulse, 200 ps wide, on every clk250 edge. That gave 46 mV of ripple, almost all of it the 10 mA peak across the 4.6 Ω of the damped bank, and the clock buffers alone gave 11 mV. We replaced the pulse with the real divider and eight demultiplexers, driven so that every output toggles on every clk250 edge. The ripple is then 33.6 mV at typical, still above the 30 mV budget, while the resonance itself is well damped (4.9 Ω peak, Q 0.61).

This is not fixed. The fast edges are carried by the 20 pF undamped bank and the 4.6 Ω path, so the next step is a larger undamped bank with a damped bank about five times larger behind a lower resistance (for example 40 pF and 200 pF behind 3.2 Ω), at about twice the area. The worst-case toggle pattern also overstates a PRBS7 lane, which the lane bench will show once it is fed through the package.
