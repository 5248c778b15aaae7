Jaspra demultiplexer and dividers, eight slicer streams at full rate
* phase moves the whole clock set and its slicer data against the start of the run
.param phase=0
.param tq=305p
.param skew90=0 skew180=0 skew270=0

vdut vdd 0 {vdd}
vbench vbench 0 {vdd}

* bench driver, two inverters
.subckt demux_bench_driver a y vdd vss wn1=0.84 wn2=2.52
xmp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn1} l=0.15 nf=1 ad={0.58*wn1} as={0.58*wn1} pd={4*wn1+0.58} ps={4*wn1+0.58}
xmn1 m a vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 nf=1 ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}
xmp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn2} l=0.15 nf=1 ad={0.58*wn2} as={0.58*wn2} pd={4*wn2+0.58} ps={4*wn2+0.58}
xmn2 y m vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 nf=1 ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}
.ends demux_bench_driver

* clocks from 50 ohm sources through a clock-buffer-like driver
vck0 cksrc0 0 pulse(0 {vdd} {phase+0n} 50p 50p 450p 1n)
rck0 cksrc0 ckin0 50
xckdrv0 ckin0 ck0b vbench 0 demux_bench_driver wn1=1.26 wn2=5.04
cck0b ck0b 0 30f $ slicer clock inputs and wire
vck90 cksrc90 0 pulse(0 {vdd} {phase+0.25n+skew90} 50p 50p 450p 1n)
rck90 cksrc90 ckin90 50
xckdrv90 ckin90 ck90b vbench 0 demux_bench_driver wn1=1.26 wn2=5.04
cck90b ck90b 0 30f $ slicer clock inputs and wire
vck180 cksrc180 0 pulse(0 {vdd} {phase+0.5n+skew180} 50p 50p 450p 1n)
rck180 cksrc180 ckin180 50
xckdrv180 ckin180 ck180b vbench 0 demux_bench_driver wn1=1.26 wn2=5.04
cck180b ck180b 0 30f $ slicer clock inputs and wire
vck270 cksrc270 0 pulse(0 {vdd} {phase+0.75n+skew270} 50p 50p 450p 1n)
rck270 cksrc270 ckin270 50
xckdrv270 ckin270 ck270b vbench 0 demux_bench_driver wn1=1.26 wn2=5.04
cck270b ck270b 0 30f $ slicer clock inputs and wire

* slicer outputs, tq after their clock edge: demuxgen writes the sources and the
* expected bits into the run folder from its stated seeds before every run
.include demux_stimulus.spice
rq_u0 qsrc_u0 qin_u0 50
xqdrv_u0 qin_u0 q_u0 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_u0 q_u0 0 5f $ wire to the demultiplexer
rq_m0 qsrc_m0 qin_m0 50
xqdrv_m0 qin_m0 q_m0 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_m0 q_m0 0 5f $ wire to the demultiplexer
rq_l0 qsrc_l0 qin_l0 50
xqdrv_l0 qin_l0 q_l0 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_l0 q_l0 0 5f $ wire to the demultiplexer
rq_u180 qsrc_u180 qin_u180 50
xqdrv_u180 qin_u180 q_u180 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_u180 q_u180 0 5f $ wire to the demultiplexer
rq_m180 qsrc_m180 qin_m180 50
xqdrv_m180 qin_m180 q_m180 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_m180 q_m180 0 5f $ wire to the demultiplexer
rq_l180 qsrc_l180 qin_l180 50
xqdrv_l180 qin_l180 q_l180 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_l180 q_l180 0 5f $ wire to the demultiplexer
rq_e90 qsrc_e90 qin_e90 50
xqdrv_e90 qin_e90 q_e90 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_e90 q_e90 0 5f $ wire to the demultiplexer
rq_e270 qsrc_e270 qin_e270 50
xqdrv_e270 qin_e270 q_e270 vbench 0 demux_bench_driver wn1=0.42 wn2=0.84
cq_e270 q_e270 0 5f $ wire to the demultiplexer

* device under test, connected as in rx_top
xdiv ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd 0 divider
xdm_u0 q_u0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout2 dout8 dout14 dout20 vdd 0 demux
xdm_m0 q_m0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout1 dout7 dout13 dout19 vdd 0 demux
xdm_l0 q_l0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout0 dout6 dout12 dout18 vdd 0 demux
xdm_u180 q_u180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout5 dout11 dout17 dout23 vdd 0 demux
xdm_m180 q_m180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout4 dout10 dout16 dout22 vdd 0 demux
xdm_l180 q_l180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout3 dout9 dout15 dout21 vdd 0 demux
xdm_e90 q_e90 div2_90 div2b_90 div4_90 div4b_90 clk250 eout0 eout2 eout4 eout6 vdd 0 demux
xdm_e270 q_e270 div2_270 div2b_270 div4_270 div4b_270 clk250 eout1 eout3 eout5 eout7 vdd 0 demux

* logic inputs and wires
cload_dout0 dout0 0 15f
cload_dout1 dout1 0 15f
cload_dout2 dout2 0 15f
cload_dout3 dout3 0 15f
cload_dout4 dout4 0 15f
cload_dout5 dout5 0 15f
cload_dout6 dout6 0 15f
cload_dout7 dout7 0 15f
cload_dout8 dout8 0 15f
cload_dout9 dout9 0 15f
cload_dout10 dout10 0 15f
cload_dout11 dout11 0 15f
cload_dout12 dout12 0 15f
cload_dout13 dout13 0 15f
cload_dout14 dout14 0 15f
cload_dout15 dout15 0 15f
cload_dout16 dout16 0 15f
cload_dout17 dout17 0 15f
cload_dout18 dout18 0 15f
cload_dout19 dout19 0 15f
cload_dout20 dout20 0 15f
cload_dout21 dout21 0 15f
cload_dout22 dout22 0 15f
cload_dout23 dout23 0 15f
cload_eout0 eout0 0 15f
cload_eout1 eout1 0 15f
cload_eout2 eout2 0 15f
cload_eout3 eout3 0 15f
cload_eout4 eout4 0 15f
cload_eout5 eout5 0 15f
cload_eout6 eout6 0 15f
cload_eout7 eout7 0 15f
cload_clk250 clk250 0 50f

.control
set num_threads=1
tran 5p 60n 0 20p

* uniform time grid for the checks
linearize vdut#branch v(vdd) v(clk250) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23) v(eout0) v(eout1) v(eout2) v(eout3) v(eout4) v(eout5) v(eout6) v(eout7) v(ck0b) v(q_u0) v(q_m0) v(q_l0) v(ck180b) v(q_u180) v(q_m180) v(q_l180) v(ck90b) v(q_e90) v(ck270b) v(q_e270) v(xdm_u0.d_held) v(xdm_u0.c_held) v(xdm_u0.b) v(xdm_u0.a) v(xdm_m0.d_held) v(xdm_m0.c_held) v(xdm_m0.b) v(xdm_m0.a) v(xdm_l0.d_held) v(xdm_l0.c_held) v(xdm_l0.b) v(xdm_l0.a) v(xdm_u180.d_held) v(xdm_u180.c_held) v(xdm_u180.b) v(xdm_u180.a) v(xdm_m180.d_held) v(xdm_m180.c_held) v(xdm_m180.b) v(xdm_m180.a) v(xdm_l180.d_held) v(xdm_l180.c_held) v(xdm_l180.b) v(xdm_l180.a) v(xdm_e90.d_held) v(xdm_e90.c_held) v(xdm_e90.b) v(xdm_e90.a) v(xdm_e270.d_held) v(xdm_e270.c_held) v(xdm_e270.b) v(xdm_e270.a) v(div2_0) v(div2b_0) v(div2_180) v(div2b_180) v(div2_90) v(div2b_90) v(div2_270) v(div2b_270) v(div4_0) v(xdm_u0.even) v(xdm_u0.odd_held) v(div4b_0) v(xdm_m0.even) v(xdm_m0.odd_held) v(xdm_l0.even) v(xdm_l0.odd_held) v(div4_180) v(xdm_u180.even) v(xdm_u180.odd_held) v(div4b_180) v(xdm_m180.even) v(xdm_m180.odd_held) v(xdm_l180.even) v(xdm_l180.odd_held) v(div4_90) v(xdm_e90.even) v(xdm_e90.odd_held) v(div4b_90) v(div4_270) v(xdm_e270.even) v(xdm_e270.odd_held) v(div4b_270) v(xdm_u0.odd) v(xdm_u0.c) v(xdm_u0.d_early) v(xdm_m0.odd) v(xdm_m0.c) v(xdm_m0.d_early) v(xdm_l0.odd) v(xdm_l0.c) v(xdm_l0.d_early) v(xdm_u180.odd) v(xdm_u180.c) v(xdm_u180.d_early) v(xdm_m180.odd) v(xdm_m180.c) v(xdm_m180.d_early) v(xdm_l180.odd) v(xdm_l180.c) v(xdm_l180.d_early) v(xdm_e90.odd) v(xdm_e90.c) v(xdm_e90.d_early) v(xdm_e270.odd) v(xdm_e270.c) v(xdm_e270.d_early) v(xdiv.ckn270) v(xdiv.ckn180) v(xdiv.ckn90)
let npts = length(time)
let dt = time[1] - time[0]
let index = vector(npts)
let vhalf = v(vdd)[0] / 2
let tstart = 16n

* word clock and the checked window
let s = v(clk250) gt vhalf
let hit = (s[1,npts-1] gt s[0,npts-2]) * (time[1,npts-1] gt tstart)
let i = vecmin(hit * index[1,npts-1] + (1 - hit) * npts)
if i ge npts
  echo "error: no clk250 edge after the start-up"
  quit 1
end
let tclk = time[i - 1] + (vhalf - v(clk250)[i - 1]) * dt / (v(clk250)[i] - v(clk250)[i - 1])
let nwords = floor((60n - 0.1n - tclk) / 4n)
let tend = tclk + 4n * nwords
if nwords lt 8 | tend gt time[npts - 1]
  echo "error: the checked window does not fit in the run"
  quit 1
end

* supply power over whole words
let supply = vdut#branch
let idd = mean(supply[floor(tclk / dt + 0.5), floor(tend / dt + 0.5)])
if idd > 0
  echo "error: the supply current has the wrong sign"
  quit 1
end
let demux_power_uw = -1e6 * idd * v(vdd)[0]

* timing table, one check a row: group, reference clock, its edge, data node
* and the period of the reference
set table = ( )
* group 1, slicer outputs against their own clock
set table = ( $table 1 ck0b        rise q_u0              1n )
set table = ( $table 1 ck0b        rise q_m0              1n )
set table = ( $table 1 ck0b        rise q_l0              1n )
set table = ( $table 1 ck180b      rise q_u180            1n )
set table = ( $table 1 ck180b      rise q_m180            1n )
set table = ( $table 1 ck180b      rise q_l180            1n )
set table = ( $table 1 ck90b       rise q_e90             1n )
set table = ( $table 1 ck270b      rise q_e270            1n )

* group 2, retiming flops
set table = ( $table 2 clk250      rise xdm_u0.d_held     4n )
set table = ( $table 2 clk250      rise xdm_u0.c_held     4n )
set table = ( $table 2 clk250      rise xdm_u0.b          4n )
set table = ( $table 2 clk250      rise xdm_u0.a          4n )
set table = ( $table 2 clk250      rise xdm_m0.d_held     4n )
set table = ( $table 2 clk250      rise xdm_m0.c_held     4n )
set table = ( $table 2 clk250      rise xdm_m0.b          4n )
set table = ( $table 2 clk250      rise xdm_m0.a          4n )
set table = ( $table 2 clk250      rise xdm_l0.d_held     4n )
set table = ( $table 2 clk250      rise xdm_l0.c_held     4n )
set table = ( $table 2 clk250      rise xdm_l0.b          4n )
set table = ( $table 2 clk250      rise xdm_l0.a          4n )
set table = ( $table 2 clk250      rise xdm_u180.d_held   4n )
set table = ( $table 2 clk250      rise xdm_u180.c_held   4n )
set table = ( $table 2 clk250      rise xdm_u180.b        4n )
set table = ( $table 2 clk250      rise xdm_u180.a        4n )
set table = ( $table 2 clk250      rise xdm_m180.d_held   4n )
set table = ( $table 2 clk250      rise xdm_m180.c_held   4n )
set table = ( $table 2 clk250      rise xdm_m180.b        4n )
set table = ( $table 2 clk250      rise xdm_m180.a        4n )
set table = ( $table 2 clk250      rise xdm_l180.d_held   4n )
set table = ( $table 2 clk250      rise xdm_l180.c_held   4n )
set table = ( $table 2 clk250      rise xdm_l180.b        4n )
set table = ( $table 2 clk250      rise xdm_l180.a        4n )
set table = ( $table 2 clk250      rise xdm_e90.d_held    4n )
set table = ( $table 2 clk250      rise xdm_e90.c_held    4n )
set table = ( $table 2 clk250      rise xdm_e90.b         4n )
set table = ( $table 2 clk250      rise xdm_e90.a         4n )
set table = ( $table 2 clk250      rise xdm_e270.d_held   4n )
set table = ( $table 2 clk250      rise xdm_e270.c_held   4n )
set table = ( $table 2 clk250      rise xdm_e270.b        4n )
set table = ( $table 2 clk250      rise xdm_e270.a        4n )

* group 3, first stage
set table = ( $table 3 div2_0      rise q_u0              2n )
set table = ( $table 3 div2b_0     rise q_u0              2n )
set table = ( $table 3 div2_0      rise q_m0              2n )
set table = ( $table 3 div2b_0     rise q_m0              2n )
set table = ( $table 3 div2_0      rise q_l0              2n )
set table = ( $table 3 div2b_0     rise q_l0              2n )
set table = ( $table 3 div2_180    rise q_u180            2n )
set table = ( $table 3 div2b_180   rise q_u180            2n )
set table = ( $table 3 div2_180    rise q_m180            2n )
set table = ( $table 3 div2b_180   rise q_m180            2n )
set table = ( $table 3 div2_180    rise q_l180            2n )
set table = ( $table 3 div2b_180   rise q_l180            2n )
set table = ( $table 3 div2_90     rise q_e90             2n )
set table = ( $table 3 div2b_90    rise q_e90             2n )
set table = ( $table 3 div2_270    rise q_e270            2n )
set table = ( $table 3 div2b_270   rise q_e270            2n )

* group 4, second stage
set table = ( $table 4 div4_0      rise xdm_u0.even       4n )
set table = ( $table 4 div4_0      rise xdm_u0.odd_held   4n )
set table = ( $table 4 div4b_0     rise xdm_u0.even       4n )
set table = ( $table 4 div4b_0     rise xdm_u0.odd_held   4n )
set table = ( $table 4 div4_0      rise xdm_m0.even       4n )
set table = ( $table 4 div4_0      rise xdm_m0.odd_held   4n )
set table = ( $table 4 div4b_0     rise xdm_m0.even       4n )
set table = ( $table 4 div4b_0     rise xdm_m0.odd_held   4n )
set table = ( $table 4 div4_0      rise xdm_l0.even       4n )
set table = ( $table 4 div4_0      rise xdm_l0.odd_held   4n )
set table = ( $table 4 div4b_0     rise xdm_l0.even       4n )
set table = ( $table 4 div4b_0     rise xdm_l0.odd_held   4n )
set table = ( $table 4 div4_180    rise xdm_u180.even     4n )
set table = ( $table 4 div4_180    rise xdm_u180.odd_held 4n )
set table = ( $table 4 div4b_180   rise xdm_u180.even     4n )
set table = ( $table 4 div4b_180   rise xdm_u180.odd_held 4n )
set table = ( $table 4 div4_180    rise xdm_m180.even     4n )
set table = ( $table 4 div4_180    rise xdm_m180.odd_held 4n )
set table = ( $table 4 div4b_180   rise xdm_m180.even     4n )
set table = ( $table 4 div4b_180   rise xdm_m180.odd_held 4n )
set table = ( $table 4 div4_180    rise xdm_l180.even     4n )
set table = ( $table 4 div4_180    rise xdm_l180.odd_held 4n )
set table = ( $table 4 div4b_180   rise xdm_l180.even     4n )
set table = ( $table 4 div4b_180   rise xdm_l180.odd_held 4n )
set table = ( $table 4 div4_90     rise xdm_e90.even      4n )
set table = ( $table 4 div4_90     rise xdm_e90.odd_held  4n )
set table = ( $table 4 div4b_90    rise xdm_e90.even      4n )
set table = ( $table 4 div4b_90    rise xdm_e90.odd_held  4n )
set table = ( $table 4 div4_270    rise xdm_e270.even     4n )
set table = ( $table 4 div4_270    rise xdm_e270.odd_held 4n )
set table = ( $table 4 div4b_270   rise xdm_e270.even     4n )
set table = ( $table 4 div4b_270   rise xdm_e270.odd_held 4n )

* group 5, hold latches
* Each hold latch is open while its clock is high, so its row takes the
* falling edge. Against the rising edge the same transitions sit half a
* period away and the 120 ps race drops out of the figure.
set table = ( $table 5 div2_0      fall xdm_u0.odd        2n )
set table = ( $table 5 div4_0      fall xdm_u0.c          4n )
set table = ( $table 5 div4_0      fall xdm_u0.d_early    4n )
set table = ( $table 5 div2_0      fall xdm_m0.odd        2n )
set table = ( $table 5 div4_0      fall xdm_m0.c          4n )
set table = ( $table 5 div4_0      fall xdm_m0.d_early    4n )
set table = ( $table 5 div2_0      fall xdm_l0.odd        2n )
set table = ( $table 5 div4_0      fall xdm_l0.c          4n )
set table = ( $table 5 div4_0      fall xdm_l0.d_early    4n )
set table = ( $table 5 div2_180    fall xdm_u180.odd      2n )
set table = ( $table 5 div4_180    fall xdm_u180.c        4n )
set table = ( $table 5 div4_180    fall xdm_u180.d_early  4n )
set table = ( $table 5 div2_180    fall xdm_m180.odd      2n )
set table = ( $table 5 div4_180    fall xdm_m180.c        4n )
set table = ( $table 5 div4_180    fall xdm_m180.d_early  4n )
set table = ( $table 5 div2_180    fall xdm_l180.odd      2n )
set table = ( $table 5 div4_180    fall xdm_l180.c        4n )
set table = ( $table 5 div4_180    fall xdm_l180.d_early  4n )
set table = ( $table 5 div2_90     fall xdm_e90.odd       2n )
set table = ( $table 5 div4_90     fall xdm_e90.c         4n )
set table = ( $table 5 div4_90     fall xdm_e90.d_early   4n )
set table = ( $table 5 div2_270    fall xdm_e270.odd      2n )
set table = ( $table 5 div4_270    fall xdm_e270.c        4n )
set table = ( $table 5 div4_270    fall xdm_e270.d_early  4n )

* group 6, divider hand-overs
set table = ( $table 6 xdiv.ckn270 rise div2_0            1n )
set table = ( $table 6 xdiv.ckn180 rise div2b_270         1n )
set table = ( $table 6 xdiv.ckn90  rise div2b_180         1n )
set table = ( $table 6 div2b_270   rise div4_0            2n )
set table = ( $table 6 div2b_180   rise div4b_270         2n )
set table = ( $table 6 div2b_90    rise div4b_180         2n )

.include $ROOT/benches/demux_timing.ctl

* ck0 reference for the word alignment and the latency
let s = v(ck0b) gt vhalf
let hit = (s[1,npts-1] gt s[0,npts-2]) * (time[1,npts-1] gt tstart)
let i = vecmin(hit * index[1,npts-1] + (1 - hit) * npts)
if i ge npts
  echo "error: no ck0b edge after the start-up"
  quit 1
end
let t_ck0b = time[i - 1] + (vhalf - v(ck0b)[i - 1]) * dt / (v(ck0b)[i] - v(ck0b)[i - 1])

* expected bits, per output, indexed by the ck0 edge of s0
.include demux_expected.ctl

* find the word alignment from s0 alone, then check every bit
let nck0 = floor(t_ck0b / 1n + 0.01)
let nlast = nck0 + floor((tclk - t_ck0b) / 1n)
let best = -1
let besterr = 1e9
let m = nlast - 14
while m le nlast
  let err = 0
  foreach o dout0 dout1 dout2
    let pv = pat_$o
    let vv = v($o)
    let k = 0
    while k lt nwords
      let i1 = floor((tclk + 4n * k + 1n) / dt + 0.5)
      let i2 = floor((tclk + 4n * k + 3.8n) / dt + 0.5)
      let expect = pv[m + 4 * k]
      let err = err + abs((vv[i1] gt vhalf) - expect) + abs((vv[i2] gt vhalf) - expect)
      let k = k + 1
    end
  end
  if err lt besterr
    let besterr = err
    let best = m
  end
  let m = m + 1
end
let errors = 0
let compared = 0
foreach o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
  let pv = pat_$o
  let vv = v($o)
  let k = 0
  while k lt nwords
    let i1 = floor((tclk + 4n * k + 1n) / dt + 0.5)
    let i2 = floor((tclk + 4n * k + 3.8n) / dt + 0.5)
    let expect = pv[best + 4 * k]
    let wrong = abs((vv[i1] gt vhalf) - expect) + abs((vv[i2] gt vhalf) - expect)
    let errors = errors + (wrong gt 0)
    let compared = compared + 1
    let k = k + 1
  end
end
let demux_bit_errors = errors
let demux_bits_compared = compared
let demux_latency_ui = (tclk - (t_ck0b + (best - nck0) * 1n)) / 500p

* transistor count of the demultiplexer and dividers
show m : l > demux_devices.txt
set mosfets = `grep -o m[.]xd[im] demux_devices.txt | wc -l`
let demux_mosfets = $mosfets
if demux_mosfets lt 1
  echo "error: no MOSFET of the demultiplexer found"
  quit 1
end

echo "demux_bit_errors = $&demux_bit_errors"
echo "demux_bits_compared = $&demux_bits_compared"
echo "demux_setup_margin_ps = $&demux_setup_margin_ps"
echo "demux_hold_margin_ps = $&demux_hold_margin_ps"
echo "demux_power_uw = $&demux_power_uw"
echo "demux_latency_ui = $&demux_latency_ui"
echo "demux_mosfets = $&demux_mosfets"
echo "demux_slicer_delay_ps = $&demux_slicer_delay_ps"
echo "demux_inner_margin_ps = $&demux_inner_margin_ps"
echo "demux_first_stage_margin_ps = $&demux_first_stage_margin_ps"
echo "demux_second_stage_margin_ps = $&demux_second_stage_margin_ps"
echo "demux_latch_margin_ps = $&demux_latch_margin_ps"
echo "demux_handover_margin_ps = $&demux_handover_margin_ps"
.endc
.end
