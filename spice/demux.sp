* Per-slicer 1:4 demultiplexer with retiming onto clk250

* TSPC flip-flop, rising edge, inverting (qb = not d)
.subckt demux_ff d clk qb vdd vss
* input latch, open while clk is low
xmp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice nmos
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice nmos
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* precharged stage
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has the whole low phase
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge keeps the qb glitch small
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge keeps the qb glitch small
* output stage
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop or inverter
xmn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against y, limits the glitch
xmn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against y, limits the glitch
.ends demux_ff

* TSPC latch, open while clk is high, non-inverting
.subckt demux_latch d clk q vdd vss
xmp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 ns to settle
xmn1 x clk n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn2 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the flop output stage
xmn3 q clk n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn4 n2 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends demux_latch

* One slicer output d at 1 GHz to o0..o3 at 250 MHz, o0 the oldest symbol.
* The half of each stage that samples on the falling clock edge is held in a
* latch for one more half period. The first stage then changes only on div2
* rising and the second only on div4 rising, and the four bits of a domain
* reach the retiming flops together.
* Each hold latch closes on the edge that launches its input flop. The hold
* margin is the div2b (or div4b) inverter delay plus the flop delay, about
* 120 ps at typical.
.subckt demux d div2 div2b div4 div4b clk250 o0 o1 o2 o3 vdd vss

* first 1:2 stage
xeven d div2 even vdd vss demux_ff
xodd d div2b odd vdd vss demux_ff
xodd_hold odd div2 odd_held vdd vss demux_latch

* second 1:2 stage
xa even div4 a vdd vss demux_ff
xb odd_held div4 b vdd vss demux_ff
xc even div4b c vdd vss demux_ff
xc_hold c div4 c_held vdd vss demux_latch
xd odd_held div4b d_early vdd vss demux_ff
xd_hold d_early div4 d_held vdd vss demux_latch

* retiming on clk250
xr0 d_held clk250 r0 vdd vss demux_ff
xr1 c_held clk250 r1 vdd vss demux_ff
xr2 b clk250 r2 vdd vss demux_ff
xr3 a clk250 r3 vdd vss demux_ff

* output drivers
xmp0 o0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF load in under 100 ps
xmn0 o0 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF load in under 100 ps
xmp1 o1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF load in under 100 ps
xmn1 o1 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF load in under 100 ps
xmp2 o2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF load in under 100 ps
xmn2 o2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF load in under 100 ps
xmp3 o3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF load in under 100 ps
xmn3 o3 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF load in under 100 ps
.ends demux
