# clk250 edge moved the wrong way

With clk250 rising on the falling edge of `div4_180`, the retiming flops had 2027 ps of setup but only 1280 ps of hold at typical. We moved the source to `div4_270` to balance them and the hold fell to 1081 ps.

With that clock the data of all four domains changed between 1.3 and 2.0 ns after each clk250 edge. Hold is the time from the edge to the first change, so the clock had to move earlier, not later. Taking clk250 from `div4_90`, 250 ps ahead of the ck180 domain, gave 1704 ps of setup and 1601 ps of hold at typical, and 1638 ps and 1667 ps once the clk250 driver was enlarged for sharper edges.
