# Supply ripple above 30 mV at typical

The first version of the supply bench drew the demultiplexer current as a 2 pC pulse, 200 ps wide, on every clk250 edge. That gave 46 mV of ripple, almost all of it the 10 mA peak across the 4.6 Ω of the damped bank, and the clock buffers alone gave 11 mV. With the real divider and eight demultiplexers, driven so that every output toggles on every clk250 edge, the ripple was 33.6 mV at typical, still above the 30 mV budget, while the resonance itself was well damped (4.9 Ω peak, Q 0.61).

Two things were wrong. The decap was too small where it counts. The fast edges of the clock buffers and the demultiplexers each reach 7 to 8 mA, and the 20 pF undamped bank could not hold them, so most of each edge came through the 4.6 Ω of the damped bank. The bench also drew the current from the wrong places. The slicer outputs came from ideal pulse sources, so the slicers' own supply current (1.8 mA on average, 6 mA peaks at the clock edges) was missing, and the demultiplexer inputs were charged by the bench instead of the slicer latches. The stand-in for the rest of rx_top (3 pF and 55 Ω) had been measured on the whole rx_top, clock buffers, slicers and demultiplexers included, so it counted those blocks twice and gave the bench about 18 mS of damping that the rest of the lane does not have.

We doubled the decap to 40 pF undamped and 200 pF behind 3.2 Ω, which keeps both Q values near 0.6, and the bench now runs the eight real slicers on the buffered clocks with their outputs on the demultiplexers. The stand-in is now what rx_top shows without the blocks that the bench switches: 2.2 pF and 400 Ω. The ripple is 21.3 mV at typical with a 3.6 Ω peak at 503 MHz. The first cut's decap on the same bench gives 35.5 mV, so the larger decap is what brought the ripple under the budget.
