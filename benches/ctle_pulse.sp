Jaspra eye-node pulse response through the channel

.include $ROOT/channel/channel.sp

vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* one +3 symbol of the bench transmitter at 1 ns: 0.4 V open circuit a side
* about its common mode, 50 ohm a side, 40 ps edges, 500 ps between edge starts
vtx_p tx_sp 0 pulse(0.9 1.3 1n 40p 40p 460p 1)
vtx_n tx_sn 0 pulse(0.9 0.5 1n 40p 40p 460p 1)
rtx_p tx_sp tx_vp 50
rtx_n tx_sn tx_vn 50

* quiet aggressor transmitters and the neighbours' receivers
vagg_tx aggtx 0 0.9
rtx_ap aggtx tx_ap 50
rtx_an aggtx tx_an 50
rtx_bp aggtx tx_bp 50
rtx_bn aggtx tx_bn 50
vagg_rx aggrx 0 1.2
rrx_ap a_rxp aggrx 50
rrx_an a_rxn aggrx 50
rrx_bp b_rxp aggrx 50
rrx_bn b_rxn aggrx 50
crx_ap a_rxp 0 200f
crx_an a_rxn 0 200f
crx_bp b_rxp 0 200f
crx_bn b_rxn 0 200f

xch tx_vp tx_vn inp inn tx_ap tx_an a_rxp a_rxn b_rxp b_rxn tx_bp tx_bn channel

* pads and front end
xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
iiref vddc iref 20u
xafe inp inn ep en iref 0 0 cmref nbias vddc 0 afe

* eye-node wire estimate and the eight slicers, clocks low
cwire_ep ep 0 40f
cwire_en en 0 40f
xs0 ep en cmref cmref 0 q0 qb0 0 0 0 0 0 0 vddc 0 slicer
xs1 ep en cmref cmref 0 q1 qb1 0 0 0 0 0 0 vddc 0 slicer
xs2 ep en cmref cmref 0 q2 qb2 0 0 0 0 0 0 vddc 0 slicer
xs3 ep en cmref cmref 0 q3 qb3 0 0 0 0 0 0 vddc 0 slicer
xs4 ep en cmref cmref 0 q4 qb4 0 0 0 0 0 0 vddc 0 slicer
xs5 ep en cmref cmref 0 q5 qb5 0 0 0 0 0 0 vddc 0 slicer
xs6 ep en cmref cmref 0 q6 qb6 0 0 0 0 0 0 vddc 0 slicer
xs7 ep en cmref cmref 0 q7 qb7 0 0 0 0 0 0 vddc 0 slicer

.options klu
.control
set num_threads=1
save v(ep) v(en)
* The print grid is 1/64 UI, so one UI is 64 points after linearize.
tran 7.8125p 5.5n 0 5p
linearize
let n = length(time)
if n < 700
  echo "ctle_pulse: transient stopped early"
  quit 1
end
let eye = v(ep) - v(en)
let idx = vector(n)

* Cases 1 to 3 run the cursor code on pulses with known answers and stop
* the bench on any mismatch. Case 4 is the eye-node pulse itself.
* Each known pulse is a 1 V triangle at index 300 (half width 48 points, so
* h0 stays within 10% of its peak for 4 points either side) plus narrower
* triangles one UI later whose ratio to h0 is worst 4 points off the peak.
foreach case 1 2 3 4
  let main = 1 - abs(idx - 300) / 48
  let main = main * (main gt 0)
  if $case = 1
    let lobe = 1 - abs(idx - 368) / 24
    let early = 1 - abs(idx - 236) / 24
    let late = 1 - abs(idx - 428) / 24
    let p = main - 0.15 * lobe * (lobe gt 0) + 0.02 * early * (early gt 0) + 0.05 * late * (late gt 0)
  end
  if $case = 2
    let lobe = 1 - abs(idx - 360) / 24
    let p = main - 0.15 * lobe * (lobe gt 0)
  end
  if $case = 3
    let lobe = 1 - abs(idx - 360) / 24
    let p = main + 0.15 * lobe * (lobe gt 0)
  end
  if $case = 4
    let p = eye - mean(eye[0, 127])
  end

  * peak after the first nanosecond, before the symbol leaves the transmitter
  let peak = vecmax(p[128, n - 1])
  let ipk = 128
  while p[ipk] < peak
    let ipk = ipk + 1
  end
  if ipk - 72 < 0 | ipk + 192 >= n
    echo "ctle_pulse: pulse peak too close to an end of the run"
    quit 1
  end

  * worst h1/h0 over the span where h0 stays within 10% of its peak
  let lo = ipk
  while p[lo - 1] >= 0.9 * peak
    let lo = lo - 1
  end
  let hi = ipk
  while p[hi + 1] >= 0.9 * peak
    let hi = hi + 1
  end
  let worst = 0
  let i = lo
  while i <= hi
    let ratio = p[i + 64] / p[i]
    if abs(ratio) > abs(worst)
      let worst = ratio
    end
    let i = i + 1
  end
  let hm1 = p[ipk - 64] * 1000
  let h0 = p[ipk] * 1000
  let h1 = p[ipk + 64] * 1000
  let h2 = p[ipk + 128] * 1000
  let ratio = h1 / h0
  let span_ps = (hi - lo) * 7.8125

  * known answers
  if $case = 1
    let expected = abs(h0 - 1000) + abs(h1 + 125) + abs(hm1 - 20) + abs(h2 - 50) + abs(worst + 0.15 / (1 - 4 / 48)) + abs(span_ps - 62.5)
  end
  if $case = 2
    let expected = abs(h0 - 1000) + abs(h1 + 125) + abs(worst + 0.15 / (1 - 4 / 48))
  end
  if $case = 3
    let expected = abs(h0 - 1000) + abs(h1 - 125) + abs(worst - 0.15 / (1 - 4 / 48))
  end
  if $case < 4
    if expected > 1e-6
      echo "ctle_pulse: cursor code fails known case $case"
      quit 1
    end
  end
end

* cursors at the peak and 1/8 UI either side
foreach shift -8 0 8
  let k = ipk + $shift
  let hm1 = p[k - 64] * 1000
  let h0 = p[k] * 1000
  let h1 = p[k + 64] * 1000
  let h2 = p[k + 128] * 1000
  let r = h1 / h0
  echo "phase $shift/64 UI: h-1 $&hm1, h0 $&h0, h1 $&h1, h2 $&h2 mV, h1/h0 $&r"
end
let hm1 = p[ipk - 64] * 1000
let h0 = p[ipk] * 1000
let h1 = p[ipk + 64] * 1000
let h2 = p[ipk + 128] * 1000
let ratio = h1 / h0
let delay_ps = (time[ipk] - 1e-9) * 1e12
echo "pulse_hm1_mv = $&hm1"
echo "pulse_h0_mv = $&h0"
echo "pulse_h1_mv = $&h1"
echo "pulse_h2_mv = $&h2"
echo "pulse_h1_over_h0 = $&ratio"
echo "pulse_worst_h1_over_h0 = $&worst"
echo "pulse_span_ps = $&span_ps"
echo "pulse_delay_ps = $&delay_ps"
.endc
.end
