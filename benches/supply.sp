Jaspra supply network: package, decap and the lane's switching load
.include $ROOT/benches/package.sp

* board supply through the package
vboard vdd_board 0 {vdd}
xpackage vdd_board 0 vdd_chip vss_chip package

* 0 V sources so the decap and each switching group can be read
vdecap vdd_chip vdd_decap 0
xdecap vdd_decap vss_chip decap
vclocks vdd_chip vdd_clocks 0
vslicers vdd_chip vdd_slicers 0
vdemux vdd_chip vdd_demux 0

* the rest of rx_top
* An AC run of rx_top at typical without the decap, clock buffers, slicers, divider and
* demultiplexers, clocks static, shows 2.0 to 2.3 pF and 1.3 to 4.8 mS between its supply pins
* from 100 MHz to 1 GHz: the CTLE, its bias, the DAC and the interpolators. We take 2.2 pF and
* 400 ohm (2.5 mS, its value near 500 MHz). The resistor stands for that conductance only.
xown vdd_chip vss_chip sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
xrown vdd_chip vss_chip vss_chip sky130_fd_pr__res_high_po w=5.73 l=6

* the same package with a plain 240 pF MIM decap, for comparison
xpackage_plain vdd_board 0 vdd_plain vss_plain package
xplain vdd_plain vss_plain sky130_fd_pr__cap_mim_m3_1 w=346 l=346
xown_plain vdd_plain vss_plain sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
xrown_plain vdd_plain vss_plain vss_plain sky130_fd_pr__res_high_po w=5.73 l=6

* AC probes, 1 A into each chip supply
iprobe vss_chip vdd_chip dc 0 ac 1
iprobe_plain vss_plain vdd_plain dc 0 ac 1

* bench phases, 50 ohm sources with 50 ps edges
* ck0 and ck180 switch at the same instant, ck90 and ck270 250 ps later.
vck0 ck0_source vss_chip pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vck90 ck90_source vss_chip pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
vck180 ck180_source vss_chip pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vck270 ck270_source vss_chip pulse({vdd} 0 0.45n 50p 50p 450p 1n)
rck0 ck0_source ck0 50
rck90 ck90_source ck90 50
rck180 ck180_source ck180 50
rck270 ck270_source ck270 50

* clock buffers and their wire
xcb0 ck0 ck0b vdd_clocks vss_chip clkbuf
xcb90 ck90 ck90b vdd_clocks vss_chip clkbuf
xcb180 ck180 ck180b vdd_clocks vss_chip clkbuf
xcb270 ck270 ck270b vdd_clocks vss_chip clkbuf
cwire_ck0b ck0b vss_chip 50f
cwire_ck90b ck90b vss_chip 50f
cwire_ck180b ck180b vss_chip 50f
cwire_ck270b ck270b vss_chip 50f

* eye nodes, +-300 mV about 1.28 V from 350 ohm a side
* Four symbols high and four low on every slicer: the data flips at 0.1 ns and every 4 ns,
* between the ck270 and ck0 edges, so every demultiplexer output toggles on every clk250
* edge. That is the most current the slicers and demultiplexers draw at once.
veye_p eye_p_source vss_chip pulse(1.13 1.43 0.1n 40p 40p 3.96n 8n)
veye_n eye_n_source vss_chip pulse(1.43 1.13 0.1n 40p 40p 3.96n 8n)
reye_p eye_p_source ep 350
reye_n eye_n_source en 350
cwire_ep ep vss_chip 40f
cwire_en en vss_chip 40f

* thresholds at code 14 (+-100 mV) and the mid tap, with the DAC's output decap
vtp_source vtp_dc vss_chip 1.38
vtn_source vtn_dc vss_chip 1.18
vmid_source vmid_dc vss_chip 1.28
rvtp vtp_dc vtp 3k
rvtn vtn_dc vtn 3k
rvmid vmid_dc vmid 3k
xcvtp vtp vss_chip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvtn vtn vss_chip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvmid vmid vss_chip sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* the eight slicers as in rx_top, trims at zero
xs_u0 ep en vtp vtn ck0b q_u0 qb_u0 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_m0 ep en vmid vmid ck0b q_m0 qb_m0 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_l0 ep en vtn vtp ck0b q_l0 qb_l0 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_u180 ep en vtp vtn ck180b q_u180 qb_u180 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_m180 ep en vmid vmid ck180b q_m180 qb_m180 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_l180 ep en vtn vtp ck180b q_l180 qb_l180 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_e90 ep en vmid vmid ck90b q_e90 qb_e90 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer
xs_e270 ep en vmid vmid ck270b q_e270 qb_e270 vss_chip vss_chip vss_chip vss_chip vss_chip vss_chip vdd_slicers vss_chip slicer

* divider and demultiplexers as in rx_top
xdiv ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd_demux vss_chip divider
xdm_u0 q_u0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout2 dout8 dout14 dout20 vdd_demux vss_chip demux
xdm_m0 q_m0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout1 dout7 dout13 dout19 vdd_demux vss_chip demux
xdm_l0 q_l0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout0 dout6 dout12 dout18 vdd_demux vss_chip demux
xdm_u180 q_u180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout5 dout11 dout17 dout23 vdd_demux vss_chip demux
xdm_m180 q_m180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout4 dout10 dout16 dout22 vdd_demux vss_chip demux
xdm_l180 q_l180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout3 dout9 dout15 dout21 vdd_demux vss_chip demux
xdm_e90 q_e90 div2_90 div2b_90 div4_90 div4b_90 clk250 eout0 eout2 eout4 eout6 vdd_demux vss_chip demux
xdm_e270 q_e270 div2_270 div2b_270 div4_270 div4b_270 clk250 eout1 eout3 eout5 eout7 vdd_demux vss_chip demux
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
linearize v(vdd_chip) v(vss_chip) i(vclocks) i(vslicers) i(vdemux)
let rail = v(vdd_chip) - v(vss_chip)
let window = time ge 14e-9
let rail_high = vecmax(rail * window - 10 * (1 - window))
let rail_low = -vecmax(-rail * window - 10 * (1 - window))
let supply_ripple_mv = 1000 * (rail_high - rail_low)
let supply_mean_v = mean(rail * window) / mean(window)
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "supply_mean_v = $&supply_mean_v"

* mean and peak current of each switching group over the same window
let supply_clocks_ma = 1000 * mean(i(vclocks) * window) / mean(window)
let supply_clocks_peak_ma = 1000 * vecmax(i(vclocks) * window)
let supply_slicers_ma = 1000 * mean(i(vslicers) * window) / mean(window)
let supply_slicers_peak_ma = 1000 * vecmax(i(vslicers) * window)
let supply_demux_ma = 1000 * mean(i(vdemux) * window) / mean(window)
let supply_demux_peak_ma = 1000 * vecmax(i(vdemux) * window)
echo "supply_clocks_ma = $&supply_clocks_ma"
echo "supply_clocks_peak_ma = $&supply_clocks_peak_ma"
echo "supply_slicers_ma = $&supply_slicers_ma"
echo "supply_slicers_peak_ma = $&supply_slicers_peak_ma"
echo "supply_demux_ma = $&supply_demux_ma"
echo "supply_demux_peak_ma = $&supply_demux_peak_ma"
.endc
.end
