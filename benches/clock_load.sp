Jaspra clock buffers under their rx_top loads against the interpolator bench's lumped load
.csparam vddc={vdd}

vsup vdd 0 {vdd}

* bench phases, 1 GHz, 50 ps edges, 50 ohm each, and the wire estimate
vck0 s0 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)
vck90 s90 0 pulse(0 {vdd} 350p 50p 50p 450p 1n)
vck180 s180 0 pulse({vdd} 0 100p 50p 50p 450p 1n)
vck270 s270 0 pulse({vdd} 0 350p 50p 50p 450p 1n)
rck0 s0 ph0 50
rck90 s90 ph90 50
rck180 s180 ph180 50
rck270 s270 ph270 50
cph0 ph0 0 40f
cph90 ph90 0 40f
cph180 ph180 0 40f
cph270 ph270 0 40f

* Three slices at the same code, each with its own buffer. They differ only in
* what the buffer drives, so the differences of their output edges are the
* load's alone. Quadrant 0: A on ph0, B on ph90.
vsa sel_a 0 0
vsb sel_b 0 0
vlo lo 0 0
* code 0 until the weights step to code 8 ahead of the latch window near 2.8 ns
vw0 w0 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw1 w1 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw2 w2 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw3 w3 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw4 w4 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw5 w5 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw6 w6 0 pwl(0 0 2.43n 0 2.48n {vdd})
vw7 w7 0 pwl(0 0 2.43n 0 2.48n {vdd})
vpd pd 0 pulse({vdd} 0 20p 20p 20p 1u 2u)

xpi_lumped ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 lo lo lo lo lo lo lo lo pd ckpi_lumped vdd 0 pi_slice
xpi_data ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 lo lo lo lo lo lo lo lo pd ckpi_data vdd 0 pi_slice
xpi_edge ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 lo lo lo lo lo lo lo lo pd ckpi_edge vdd 0 pi_slice
xcb_lumped ckpi_lumped ck_lumped vdd 0 clkbuf
xcb_data ckpi_data ck_data vdd 0 clkbuf
xcb_edge ckpi_edge ck_edge vdd 0 clkbuf

* the interpolator bench's load
cload ck_lumped 0 125f

* eye nodes and references near the CTLE's output common mode, 20 mV apart
veye_p ep 0 1.29
veye_n en 0 1.27
vref vref 0 1.28

* data clock as ck0b in rx_top: three slicers, the divider and the wire
xs_u ep en vref vref ck_data q_u qb_u lo lo lo lo lo lo vdd 0 slicer
xs_m ep en vref vref ck_data q_m qb_m lo lo lo lo lo lo vdd 0 slicer
xs_l ep en vref vref ck_data q_l qb_l lo lo lo lo lo lo vdd 0 slicer
cwire_data ck_data 0 50f

* edge clock as ck90b in rx_top: one slicer, the divider and the wire
xs_e ep en vref vref ck_edge q_e qb_e lo lo lo lo lo lo vdd 0 slicer
cwire_edge ck_edge 0 50f

* The divider's other two domains run from ideal 1 GHz clocks. Their phase sets
* only the divider's internal state, not its input load on ck_data and ck_edge.
vck180b ck180b 0 pulse({vdd} 0 400p 50p 50p 450p 1n)
vck270b ck270b 0 pulse({vdd} 0 650p 50p 50p 450p 1n)
xdiv ck_data ck_edge ck180b ck270b d2_0 d2b_0 d4_0 d4b_0 d2_90 d2b_90 d4_90 d4b_90
+ d2_180 d2b_180 d4_180 d4b_180 d2_270 d2b_270 d4_270 d4b_270 clk250 vdd 0 divider

* slicer outputs with their wire estimate
cq_u q_u 0 10f
cq_m q_m 0 10f
cq_l q_l 0 10f
cq_e q_e 0 10f
cqb_u qb_u 0 10f
cqb_m qb_m 0 10f
cqb_l qb_l 0 10f
cqb_e qb_e 0 10f

.control
set num_threads=1
save v(ck_lumped) v(ck_data) v(ck_edge)
let half = vddc/2
let failed = 0
tran 5p 4.2n

* Code 0 (A alone) on the edge near 2.7 ns and code 8 (A and B mixed equally,
* the slowest edge into the buffer) on the edge near 3.8 ns. The first edges
* after the pd start come late, but alike in all three slices.
setplot const
let crossing = vector(2)*0
let shift_data = vector(2)*0
let shift_edge = vector(2)*0
let rise_data = vector(2)*0
let rise_edge = vector(2)*0
let rise_lumped = vector(2)*0
setplot tran1
let k = 0
while k < 2
  let tfrom = 2.3n + k*1n
  let tl = -1
  let td = -1
  let te = -1
  meas tran tl when v(ck_lumped)=half rise=1 td=$&tfrom > /dev/null
  if tl < 0
    let failed = failed + 1
  else
    let const.crossing[k] = tl
    let tback = tl - 200p
    meas tran td when v(ck_data)=half rise=1 td=$&tback > /dev/null
    meas tran te when v(ck_edge)=half rise=1 td=$&tback > /dev/null
    if td < 0 | te < 0
      let failed = failed + 1
    else
      let const.shift_data[k] = td - tl
      let const.shift_edge[k] = te - tl
    end

    * 10 to 90 % rise of each buffer output
    let r10 = -1
    let r90 = -1
    meas tran r10 when v(ck_lumped)=0.1*vddc rise=1 td=$&tback > /dev/null
    meas tran r90 when v(ck_lumped)=0.9*vddc rise=1 td=$&tback > /dev/null
    let const.rise_lumped[k] = r90 - r10
    if r10 < 0 | r90 < 0
      let failed = failed + 1
    end
    let r10 = -1
    let r90 = -1
    meas tran r10 when v(ck_data)=0.1*vddc rise=1 td=$&tback > /dev/null
    meas tran r90 when v(ck_data)=0.9*vddc rise=1 td=$&tback > /dev/null
    let const.rise_data[k] = r90 - r10
    if r10 < 0 | r90 < 0
      let failed = failed + 1
    end
    let r10 = -1
    let r90 = -1
    meas tran r10 when v(ck_edge)=0.1*vddc rise=1 td=$&tback > /dev/null
    meas tran r90 when v(ck_edge)=0.9*vddc rise=1 td=$&tback > /dev/null
    let const.rise_edge[k] = r90 - r10
    if r10 < 0 | r90 < 0
      let failed = failed + 1
    end
  end
  let k = k + 1
end

* code 8 must come one half quadrant after code 0
let codestep = (const.crossing[1] - const.crossing[0] - 1n)*1e12
if codestep < 80 | codestep > 170
  echo "clock_load: code 8 lands $&codestep ps after code 0"
  let failed = failed + 1
end
if failed > 0
  echo "clock_load: $&failed buffer edges lost or misplaced"
  quit 1
end

* the shifts that the model adds, the mean of both codes
setplot const
let data_ps = (shift_data[0] + shift_data[1])/2*1e12
let edge_ps = (shift_edge[0] + shift_edge[1])/2*1e12
let spread = max(abs(shift_data[0] - shift_data[1]), abs(shift_edge[0] - shift_edge[1]))*1e12
let risedata = vecmax(rise_data)*1e12
let riseedge = vecmax(rise_edge)*1e12
let riselumped = vecmax(rise_lumped)*1e12
echo "clock_load_data_ps = $&data_ps"
echo "clock_load_edge_ps = $&edge_ps"
echo "clock_load_code_spread_ps = $&spread"
echo "clock_rise_data_ps = $&risedata"
echo "clock_rise_edge_ps = $&riseedge"
echo "clock_rise_lumped_ps = $&riselumped"
.endc
.end
