Slicer testbench: offset, trim range, threshold, decision time, clock load, power

* supplies, the flip-flop stand-ins on their own so the slicer power is its own
vsup vdd 0 {vdd}
vload vdd_load 0 {vdd}

* 1 GHz clock from a 50 ohm source, 50 ps edges
vclk clock_source 0 pulse(0 {vdd} 0.05n 50p 50p 450p 1n)
rclk clock_source clk 50

* eye nodes: 350 ohm a side, wire load, and a step source for the decision test
vinp inp_dc 0 dc 1.28 ac 1
vstepp inp_source inp_dc pulse(0 0 0.7n 40p 40p 960p 2n)
rinp inp_source inp 350
cinp inp 0 20f
vinn inn_dc 0 dc 1.28
vstepn inn_source inn_dc pulse(0 0 0.7n 40p 40p 960p 2n)
rinn inn_source inn 350
cinn inn 0 20f

* threshold pair from the DAC through a few kohm with MIM decoupling
vrefp refp_dc 0 dc 1.28
rrefp refp_dc refp 3k
crefp refp 0 0.5p
vrefn refn_dc 0 dc 1.28
rrefn refn_dc refn 3k
crefn refn 0 0.5p

* trim code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vts ts 0 0

xslicer inp inn refp refn clk q qb t0 t1 t2 t3 t4 ts vdd 0 slicer

* flip-flop input stand-ins and 10 fF of wire on each output
xloadp q q_load vdd_load 0 load_inverter
xloadn qb qb_load vdd_load 0 load_inverter
cwirep q 0 10f
cwiren qb 0 10f

.subckt load_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.control
set num_threads=1
let vdd_value = @vsup[dc]
let half = vdd_value/2
let common = 1.28

* switching points by bisection
* Each step is a two-cycle transient at a fixed input, and q is read at the end
* of the second evaluation, so the reset residue of a periodic run is included.
* Cases: 0 offset, 1 trim +31, 2 trim -31, 3 threshold pair at 150 mV.
let results = vector(4)
let case = 0
while case < 4
  let refdiff = 0
  let tsign = 0
  let tmag = 0
  let centre = 0
  let span = 0.128
  if case = 1
    let tsign = 1
    let tmag = 1
  end
  if case = 2
    let tmag = 1
  end
  if case = 3
    let refdiff = 0.15
    let centre = 0.15
    let span = 0.064
  end
  alter vrefp dc = common + refdiff/2
  alter vrefn dc = common - refdiff/2
  alter vts dc = tsign*vdd_value
  alter vt0 dc = tmag*vdd_value
  alter vt1 dc = tmag*vdd_value
  alter vt2 dc = tmag*vdd_value
  alter vt3 dc = tmag*vdd_value
  alter vt4 dc = tmag*vdd_value

  * the window is offset slightly so a perfectly balanced circuit never sits
  * exactly at the first midpoint
  let low = centre - span - 0.0001
  let high = centre + span
  let step = 0
  while step < 10
    let middle = (low + high)/2
    alter vinp dc = common + middle/2
    alter vinn dc = common - middle/2
    tran 2p 1.5n
    let qend = v(q)[length(time)-1]
    if qend > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let results[case] = 1000*(low + high)/2
  let case = case + 1
end

let slicer_offset_mv = results[0]
let slicer_trim_pos_mv = results[1]
let slicer_trim_neg_mv = results[2]
let slicer_trim_lsb_mv = (results[1] - results[2])/62
let slicer_threshold_150_mv = results[3]
print slicer_offset_mv slicer_trim_pos_mv slicer_trim_neg_mv slicer_trim_lsb_mv slicer_threshold_150_mv

* decision time, power and clock charge
* The input toggles 5 mV either side of the offset every cycle, so each decision
* flips q. Clock edges 3 and 4 give one fall and one rise of q, and each delay
* runs to the later of q and qb.
alter vrefp dc = common
alter vrefn dc = common
alter vts dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = common + slicer_offset_mv/2000
alter vinn dc = common - slicer_offset_mv/2000
alter @vstepp[pulse] = [ -2.5m 2.5m 0.7n 40p 40p 960p 2n ]
alter @vstepn[pulse] = [ 2.5m -2.5m 0.7n 40p 40p 960p 2n ]
tran 2p 3.6n
let t = time
let n = length(t)
let k = vector(n-1)

* crossings of half supply, found without meas so that the log carries only figures
* row: node (0 clk, 1 q, 2 qb), direction (1 rise, -1 fall), search start
compose node values 0 0 1 2 1 2
compose direction values 1 1 (-1) 1 1 (-1)
compose start values 1.9e-9 2.9e-9 2.075e-9 2.075e-9 3.075e-9 3.075e-9
let crossing = vector(6)
let row = 0
while row < 6
  let y = v(clk) - half
  if node[row] = 1
    let y = v(q) - half
  end
  if node[row] = 2
    let y = v(qb) - half
  end
  let y = y*direction[row]
  let above = y gt 0
  let edges = above[1,n-1] - above[0,n-2]
  let candidate = (edges gt 0.5)*(t[1,n-1] gt start[row])
  if vecmax(candidate) < 0.5
    echo "slicer bench: no crossing for row $&row of the decision test"
    quit 1
  end
  let index = n - vecmax(candidate*(n - k))
  let crossing[row] = t[index] + (t[index+1] - t[index])*(-y[index])/(y[index+1] - y[index])
  let row = row + 1
end
let negative_delay = crossing[2] - crossing[0]
if crossing[3] > crossing[2]
  let negative_delay = crossing[3] - crossing[0]
end
let positive_delay = crossing[4] - crossing[1]
if crossing[5] > crossing[4]
  let positive_delay = crossing[5] - crossing[1]
end
let slicer_decision_ps = 1e12*negative_delay
if positive_delay > negative_delay
  let slicer_decision_ps = 1e12*positive_delay
end

* supply energy over clock edges 2 to 4, clock charge over the third high phase
let interval = t[1,n-1] - t[0,n-2]
let supply = (i(vsup)[0,n-2] + i(vsup)[1,n-1])/2
let window = (t[0,n-2] ge 1.075e-9)*(t[1,n-1] le 3.075e-9)
let energy = -mean(supply*interval*window)*(n-1)*vdd_value
let slicer_power_uw = 1e6*energy/2e-9
let clock = (i(vclk)[0,n-2] + i(vclk)[1,n-1])/2
let window = (t[0,n-2] ge 2.0e-9)*(t[1,n-1] le 2.5e-9)
let slicer_clk_cap_ff = -1e15*mean(clock*interval*window)*(n-1)/vdd_value
print slicer_decision_ps slicer_power_uw slicer_clk_cap_ff

* eye input capacitance with clk held high after a positive decision, where the
* eye pair sits in triode and loads its input most
alter @vstepp[pulse] = [ 0 0 0.7n 40p 40p 960p 2n ]
alter @vstepn[pulse] = [ 0 0 0.7n 40p 40p 960p 2n ]
alter vinp dc = common + 0.05
alter vinn dc = common - 0.05
alter @vclk[pulse] = [ $&vdd_value $&vdd_value 0 50p 50p 450p 1n ]
ac lin 1 100meg 100meg
let slicer_input_cap_ff = -1e15*imag(i(vinp))/(2*pi*100e6) - 20
print slicer_input_cap_ff
.endc
.end
