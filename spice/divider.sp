* Clock dividers for the four slicer clock domains and the clk250 driver

* TSPC flip-flop, rising edge, inverting (qb = not d)
.subckt divider_ff d clk qb vdd vss
* input latch, open while clk is low
xmp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice nmos
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice nmos
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* precharged stage
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has the whole low phase
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge, sets the delay of every divided clock
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge, sets the delay of every divided clock
* output stage
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives a clock inverter of about 6 fF
xmn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, drives about 6 fF
xmn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, drives about 6 fF
.ends divider_ff

* The ck0 domain divides by itself. Every other domain copies the state of an
* earlier domain, so it has no loop of its own and cannot start in a wrong phase.
* There is no reset. The master toggles from whatever state the operating point
* leaves, and the copies follow within about 6 ns.
* Every hand-over samples a signal that changed about 750 ps earlier. That leaves
* 250 ps plus a flop delay of hold and 750 ps less a flop delay of setup, which
* balances better over the corners than 500 ps hand-overs would.
.subckt divider ck0b ck90b ck180b ck270b
+ div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270
+ clk250 vdd vss

* ck0 domain, master, toggles on the falling edge of ck0b
xmckn0p ckn0 ck0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one flop clock, about 4 fF
xmckn0n ckn0 ck0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop clock, about 4 fF
xdiv2ff0 r2_0 ckn0 r2_0 vdd vss divider_ff
xmdiv20p div2_0 r2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for three slicers
xmdiv20n div2_0 r2_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for three slicers
xmdiv2b0p div2b_0 div2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for three slicers
xmdiv2b0n div2b_0 div2_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for three slicers
xdiv4ff0 r4_0 div2b_0 r4_0 vdd vss divider_ff
xmdiv40p div4_0 r4_0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock for three slicers
xmdiv40n div4_0 r4_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for three slicers
xmdiv4b0p div4b_0 div4_0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock for three slicers
xmdiv4b0n div4b_0 div4_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for three slicers
cwire_div2_0 div2_0 vss 15f $ wire estimate, three slicers
cwire_div2b_0 div2b_0 vss 15f $ wire estimate, three slicers
cwire_div4_0 div4_0 vss 15f $ wire estimate, three slicers
cwire_div4b_0 div4b_0 vss 15f $ wire estimate, three slicers

* ck270 domain, copies ck0 750 ps later
xmckn270p ckn270 ck270b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one flop clock, about 4 fF
xmckn270n ckn270 ck270b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop clock, about 4 fF
xdiv2ff270 div2_0 ckn270 r2_270 vdd vss divider_ff
xmdiv2270p div2_270 r2_270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv2270n div2_270 r2_270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
xmdiv2b270p div2b_270 div2_270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv2b270n div2b_270 div2_270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
xdiv4ff270 div4_0 div2b_270 r4_270 vdd vss divider_ff
xmdiv4270p div4_270 r4_270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv4270n div4_270 r4_270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
xmdiv4b270p div4b_270 div4_270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv4b270n div4b_270 div4_270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
cwire_div2_270 div2_270 vss 8f $ wire estimate, one slicer
cwire_div2b_270 div2b_270 vss 8f $ wire estimate, one slicer
cwire_div4_270 div4_270 vss 8f $ wire estimate, one slicer
cwire_div4b_270 div4b_270 vss 8f $ wire estimate, one slicer

* ck180 domain, copies ck270 750 ps later, one state ahead
xmckn180p ckn180 ck180b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one flop clock, about 4 fF
xmckn180n ckn180 ck180b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop clock, about 4 fF
xdiv2ff180 div2b_270 ckn180 r2_180 vdd vss divider_ff
xmdiv2180p div2_180 r2_180 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for three slicers
xmdiv2180n div2_180 r2_180 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for three slicers
xmdiv2b180p div2b_180 div2_180 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for three slicers
xmdiv2b180n div2b_180 div2_180 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for three slicers
xdiv4ff180 div4b_270 div2b_180 r4_180 vdd vss divider_ff
xmdiv4180p div4_180 r4_180 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock for three slicers
xmdiv4180n div4_180 r4_180 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for three slicers
xmdiv4b180p div4b_180 div4_180 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock for three slicers
xmdiv4b180n div4b_180 div4_180 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for three slicers
cwire_div2_180 div2_180 vss 15f $ wire estimate, three slicers
cwire_div2b_180 div2b_180 vss 15f $ wire estimate, three slicers
cwire_div4_180 div4_180 vss 15f $ wire estimate, three slicers
cwire_div4b_180 div4b_180 vss 15f $ wire estimate, three slicers

* ck90 domain, copies ck180 750 ps later, one state ahead
xmckn90p ckn90 ck90b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one flop clock, about 4 fF
xmckn90n ckn90 ck90b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop clock, about 4 fF
xdiv2ff90 div2b_180 ckn90 r2_90 vdd vss divider_ff
xmdiv290p div2_90 r2_90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv290n div2_90 r2_90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
xmdiv2b90p div2b_90 div2_90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock for one slicer
xmdiv2b90n div2b_90 div2_90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock for one slicer
xdiv4ff90 div4b_180 div2b_90 r4_90 vdd vss divider_ff
xmdiv490p div4_90 r4_90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for one slicer and the clk250 driver
xmdiv490n div4_90 r4_90 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for one slicer and the clk250 driver
xmdiv4b90p div4b_90 div4_90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock for one slicer and the clk250 driver
xmdiv4b90n div4b_90 div4_90 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock for one slicer and the clk250 driver
cwire_div2_90 div2_90 vss 8f $ wire estimate, one slicer
cwire_div2b_90 div2b_90 vss 8f $ wire estimate, one slicer
cwire_div4_90 div4_90 vss 8f $ wire estimate, one slicer
cwire_div4b_90 div4b_90 vss 8f $ wire estimate, one slicer

* clk250 rises with div4_90 falling, near the middle of the window in which
* the data of all four domains is stable
xmclkprep clk250n div4b_90 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ fan-out of four into the final stage
xmclkpren clk250n div4b_90 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ fan-out of four into the final stage
xmclkp clk250 clk250n vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ 32 flops, 30 fF of wire and 50 fF outside, about 120 ps edges
xmclkn clk250 clk250n vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 32 flops, 30 fF of wire and 50 fF outside, about 120 ps edges
cwire_clk250 clk250 vss 30f $ wire estimate, across the eight demultiplexers
.ends divider
