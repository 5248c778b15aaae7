Jaspra supply network: package, decap and the lane's switching load
.include $ROOT/benches/package.sp

* board supply through the package
vboard vdd_board 0 {vdd}
xpackage vdd_board 0 vdd_chip vss_chip package

* 0 V source in series so the decap's own current can be read
vdecap vdd_chip vdd_decap 0
xdecap vdd_decap vss_chip decap

* the rest of the lane
* 3 pF and 18 mS are what an AC run of rx_top at typical with static clocks shows between its
* supply pins (10 MHz to 3 GHz). The resistor stands for that small-signal conductance only.
cown vdd_chip vss_chip 3p
rown vdd_chip vss_chip 55

* the same package with a plain 126 pF decap, for comparison
xpackage_plain vdd_board 0 vdd_plain vss_plain package
cplain vdd_plain vss_plain 126p
cown_plain vdd_plain vss_plain 3p
rown_plain vdd_plain vss_plain 55

* AC probes, 1 A into each chip supply
iprobe vss_chip vdd_chip dc 0 ac 1
iprobe_plain vss_plain vdd_plain dc 0 ac 1

* clock phases from the interpolators, 50 ohm sources with 50 ps edges
* ck0 and ck180 switch at the same instant, ck90 and ck270 250 ps later.
vck0 ck0_source vss_chip pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vck90 ck90_source vss_chip pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
vck180 ck180_source vss_chip pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vck270 ck270_source vss_chip pulse({vdd} 0 0.45n 50p 50p 450p 1n)
rck0 ck0_source ck0 50
rck90 ck90_source ck90 50
rck180 ck180_source ck180 50
rck270 ck270_source ck270 50

* the four clock buffers, on the divider, the demultiplexers, their slicers and 50 fF of wire
xcb0 ck0 ck0b vdd_chip vss_chip clkbuf
xcb90 ck90 ck90b vdd_chip vss_chip clkbuf
xcb180 ck180 ck180b vdd_chip vss_chip clkbuf
xcb270 ck270 ck270b vdd_chip vss_chip clkbuf
* 115 fF: three slicer clock inputs and the wire
xload0 ck0b vss_chip sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
xload180 ck180b vss_chip sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
* 72 fF: one slicer clock input and the wire
xload90 ck90b vss_chip sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xload270 ck270b vss_chip sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* slicer outputs, 300 ps after their clock edge, four symbols high and four low
* Every demultiplexer output then toggles on every clk250 edge, the most current the block can draw at once.
vq_u0 q_source_u0 vss_chip pulse(0 {vdd} 0.50n 50p 50p 3.95n 8n)
rq_u0 q_source_u0 q_u0 50
vq_m0 q_source_m0 vss_chip pulse(0 {vdd} 0.50n 50p 50p 3.95n 8n)
rq_m0 q_source_m0 q_m0 50
vq_l0 q_source_l0 vss_chip pulse(0 {vdd} 0.50n 50p 50p 3.95n 8n)
rq_l0 q_source_l0 q_l0 50
vq_u180 q_source_u180 vss_chip pulse(0 {vdd} 1.00n 50p 50p 3.95n 8n)
rq_u180 q_source_u180 q_u180 50
vq_m180 q_source_m180 vss_chip pulse(0 {vdd} 1.00n 50p 50p 3.95n 8n)
rq_m180 q_source_m180 q_m180 50
vq_l180 q_source_l180 vss_chip pulse(0 {vdd} 1.00n 50p 50p 3.95n 8n)
rq_l180 q_source_l180 q_l180 50
vq_e90 q_source_e90 vss_chip pulse(0 {vdd} 0.75n 50p 50p 3.95n 8n)
rq_e90 q_source_e90 q_e90 50
vq_e270 q_source_e270 vss_chip pulse(0 {vdd} 1.25n 50p 50p 3.95n 8n)
rq_e270 q_source_e270 q_e270 50

* divider and demultiplexers as in rx_top
xdiv ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd_chip vss_chip divider
xdm_u0 q_u0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout2 dout8 dout14 dout20 vdd_chip vss_chip demux
xdm_m0 q_m0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout1 dout7 dout13 dout19 vdd_chip vss_chip demux
xdm_l0 q_l0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout0 dout6 dout12 dout18 vdd_chip vss_chip demux
xdm_u180 q_u180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout5 dout11 dout17 dout23 vdd_chip vss_chip demux
xdm_m180 q_m180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout4 dout10 dout16 dout22 vdd_chip vss_chip demux
xdm_l180 q_l180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout3 dout9 dout15 dout21 vdd_chip vss_chip demux
xdm_e90 q_e90 div2_90 div2b_90 div4_90 div4b_90 clk250 eout0 eout2 eout4 eout6 vdd_chip vss_chip demux
xdm_e270 q_e270 div2_270 div2b_270 div4_270 div4b_270 clk250 eout1 eout3 eout5 eout7 vdd_chip vss_chip demux
cwire_dout0 dout0 vss_chip 10f
cwire_dout1 dout1 vss_chip 10f
cwire_dout2 dout2 vss_chip 10f
cwire_dout3 dout3 vss_chip 10f
cwire_dout4 dout4 vss_chip 10f
cwire_dout5 dout5 vss_chip 10f
cwire_dout6 dout6 vss_chip 10f
cwire_dout7 dout7 vss_chip 10f
cwire_dout8 dout8 vss_chip 10f
cwire_dout9 dout9 vss_chip 10f
cwire_dout10 dout10 vss_chip 10f
cwire_dout11 dout11 vss_chip 10f
cwire_dout12 dout12 vss_chip 10f
cwire_dout13 dout13 vss_chip 10f
cwire_dout14 dout14 vss_chip 10f
cwire_dout15 dout15 vss_chip 10f
cwire_dout16 dout16 vss_chip 10f
cwire_dout17 dout17 vss_chip 10f
cwire_dout18 dout18 vss_chip 10f
cwire_dout19 dout19 vss_chip 10f
cwire_dout20 dout20 vss_chip 10f
cwire_dout21 dout21 vss_chip 10f
cwire_dout22 dout22 vss_chip 10f
cwire_dout23 dout23 vss_chip 10f
cwire_eout0 eout0 vss_chip 10f
cwire_eout1 eout1 vss_chip 10f
cwire_eout2 eout2 vss_chip 10f
cwire_eout3 eout3 vss_chip 10f
cwire_eout4 eout4 vss_chip 10f
cwire_eout5 eout5 vss_chip 10f
cwire_eout6 eout6 vss_chip 10f
cwire_eout7 eout7 vss_chip 10f


.control
set num_threads=1

* impedance at the chip supply, 10 MHz to 3 GHz
ac dec 200 10meg 3g
let f = frequency
let z = abs(v(vdd_chip) - v(vss_chip))
let zplain = abs(v(vdd_plain) - v(vss_plain))
let n = length(f)
let k = vector(n)
let supply_peak_ohm = vecmax(z)
let at_peak = n - vecmax((z ge supply_peak_ohm) * (n - k))
let supply_peak_mhz = 1e-6 * f[at_peak]
let supply_plain_peak_ohm = vecmax(zplain)

* Q from the half-power points on both sides of the peak
let level = supply_peak_ohm / sqrt(2)
let below = (z lt level) * (k lt at_peak)
let above = (z lt level) * (k gt at_peak)
if vecmax(below) < 0.5
  echo "supply bench: no half-power point below the peak"
  quit 1
end
if vecmax(above) < 0.5
  echo "supply bench: no half-power point above the peak"
  quit 1
end
let low_index = vecmax(below * k)
let high_index = n - vecmax(above * (n - k))
let low_f = f[low_index] + (f[low_index + 1] - f[low_index]) * (level - z[low_index]) / (z[low_index + 1] - z[low_index])
let high_f = f[high_index - 1] + (f[high_index] - f[high_index - 1]) * (z[high_index - 1] - level) / (z[high_index - 1] - z[high_index])
let supply_q = real(f[at_peak] / (high_f - low_f))
echo "supply_peak_ohm = $&supply_peak_ohm"
echo "supply_peak_mhz = $&supply_peak_mhz"
echo "supply_q = $&supply_q"
echo "supply_plain_peak_ohm = $&supply_plain_peak_ohm"

* decap leakage at the operating point
op
let supply_decap_leakage_na = 1e9 * i(vdecap)
echo "supply_decap_leakage_na = $&supply_decap_leakage_na"

* ripple with the clock buffers and the demultiplexer switching
tran 5p 30n 0 10p
let end_time = time[length(time) - 1]
if end_time < 29.9e-9
  echo "supply bench: transient ended early"
  quit 1
end
linearize v(vdd_chip) v(vss_chip)
let rail = v(vdd_chip) - v(vss_chip)
let window = time ge 14e-9
let rail_high = vecmax(rail * window - 10 * (1 - window))
let rail_low = -vecmax(-rail * window - 10 * (1 - window))
let supply_ripple_mv = 1000 * (rail_high - rail_low)
let supply_mean_v = mean(rail * window) / mean(window)
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "supply_mean_v = $&supply_mean_v"
.endc
.end
