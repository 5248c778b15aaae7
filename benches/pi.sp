Jaspra phase interpolator: delay, INL and DNL over all 64 codes
.csparam vddc={vdd}

* supply of the slice and its buffer alone
vsup vdd 0 {vdd}

* bench phases, 1 GHz, 50 ps edges, 50 ohm each
vck0 s0 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)
vck90 s90 0 pulse(0 {vdd} 350p 50p 50p 450p 1n)
vck180 s180 0 pulse({vdd} 0 100p 50p 50p 450p 1n)
vck270 s270 0 pulse({vdd} 0 350p 50p 50p 450p 1n)
rck0 s0 ph0 50
rck90 s90 ph90 50
rck180 s180 ph180 50
rck270 s270 ph270 50

* The other three slices load each phase with 34 fF on average (21 fF where a slice
* selects the phase, 1.5 fF where it does not), and 40 fF is a wire estimate.
cph0 ph0 0 74f
cph90 ph90 0 74f
cph180 ph180 0 74f
cph270 ph270 0 74f

* Code controls. sel_a and sel_b are set per quadrant, and each weight steps
* once inside a quadrant (see the control section).
vsa sel_a 0 0
vsb sel_b 0 0
vw0 w0 0 pwl(0 0 1 0 1.001 0)
vw1 w1 0 pwl(0 0 1 0 1.001 0)
vw2 w2 0 pwl(0 0 1 0 1.001 0)
vw3 w3 0 pwl(0 0 1 0 1.001 0)
vw4 w4 0 pwl(0 0 1 0 1.001 0)
vw5 w5 0 pwl(0 0 1 0 1.001 0)
vw6 w6 0 pwl(0 0 1 0 1.001 0)
vw7 w7 0 pwl(0 0 1 0 1.001 0)
vw8 w8 0 pwl(0 0 1 0 1.001 0)
vw9 w9 0 pwl(0 0 1 0 1.001 0)
vw10 w10 0 pwl(0 0 1 0 1.001 0)
vw11 w11 0 pwl(0 0 1 0 1.001 0)
vw12 w12 0 pwl(0 0 1 0 1.001 0)
vw13 w13 0 pwl(0 0 1 0 1.001 0)
vw14 w14 0 pwl(0 0 1 0 1.001 0)
vw15 w15 0 pwl(0 0 1 0 1.001 0)
* Power-up as in the wake-up sequence: pd holds the control latches open through
* the operating point, so every held node starts from its code. With the latches
* shut, the solver may leave a held select node at mid-rail (see doc/failures).
vpd pd 0 pulse({vdd} 0 20p 20p 20p 1u 2u)

xpi ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 pd ck vdd 0 pi_slice
xbuf ck cko vdd 0 clkbuf

* clkbuf load: 3 slicer clocks at 15 fF, demux and divider 30 fF, 50 fF wire estimate
cload cko 0 125f

.control
set num_threads=1
save v(cko) i(vsup) v(xpi.ramp_a)
let half = vddc/2
let period = 1e-9
let tedge = 125e-12
let step = period/64
let hold = 2n

setplot const
let delay = vector(64)*0
let duty = vector(64)*0
let power = vector(64)*0
let edge = vector(64)*0
compose atab values 1 0 0 1
compose btab values 1 1 0 0
let failed = 0
let rampfall = -1
let pdpower = -1

* One transient a quadrant walks its 16 codes through the latches, 2 ns each.
* The latch pulse opens 0.2 to 0.35 ns after the earlier selected phase falls,
* and each code is launched 0.4 to 0.55 ns before it.
* A code is measured on its second rising edge, because the first one after a
* write still carries up to 0.2 ps of the previous code. The first code of a
* quadrant gets 3 ns from power-up, because the first two edges after pd are up
* to 190 ps late while the ramps leave vdd.
*
* Quadrants 2 and 3 take the complements of the phases of quadrants 0 and 1
* through the same devices, so they repeat them half a period later. Only their
* first four codes are run, held to that within mirror_limit, and the rest are
* taken from quadrants 0 and 1. That saves a third of the bench.
let mirror_codes = 4
let mirror_limit = 0.5p
let q = 0
while q < 4
  let sa = atab[q]
  let sb = btab[q]
  alter vsa dc = vddc*(1 - sa)
  alter vsb dc = vddc*(1 - sb)
  let odd = q - 2*floor(q/2)
  let tfirst = 3n + 0.43n + q*0.25n
  let codes = 16
  if q > 1
    let codes = mirror_codes
  end
  let i = 0
  while i < 16
    * even quadrants switch unit i high at f = i + 1, odd ones low at f = 16 - i
    let vstart = odd*vddc
    let fswitch = i + 1 + odd*(15 - 2*i)
    let tswitch = tfirst + fswitch*hold
    if fswitch > codes - 1
      let tswitch = 1
    end
    let tramp = tswitch + 50p
    let vend = vddc - vstart
    alter vw$&i pwl = [ 0 $&vstart $&tswitch $&vstart $&tramp $&vend ]
    let i = i + 1
  end
  let tstop = tfirst + (codes - 1)*hold + 2.75n
  tran 5p $&tstop

  let f = 0
  while f < codes
    let c = 16*q + f
    let twin = tfirst + f*hold + 1.9n
    let trise = -1
    meas tran trise when v(cko)=half rise=1 td=$&twin > /dev/null
    if trise < 0
      let failed = failed + 1
    else
      let tfall = -1
      let r10 = -1
      let r90 = -1
      let f10 = -1
      let f90 = -1
      let iavg = 0
      let tback = trise - period
      meas tran tfall when v(cko)=half fall=last from=$&tback to=$&trise > /dev/null
      meas tran iavg avg i(vsup) from=$&tback to=$&trise > /dev/null
      let tback = trise - 100p
      meas tran r10 when v(cko)=0.1*vddc rise=1 td=$&tback > /dev/null
      meas tran r90 when v(cko)=0.9*vddc rise=1 td=$&tback > /dev/null
      let tback = tfall - 100p
      meas tran f90 when v(cko)=0.9*vddc fall=1 td=$&tback > /dev/null
      meas tran f10 when v(cko)=0.1*vddc fall=1 td=$&tback > /dev/null
      if tfall < 0 | r10 < 0 | r90 < 0 | f10 < 0 | f90 < 0
        let failed = failed + 1
      end
      let late = trise - tedge
      let const.delay[c] = late - period*floor(late/period)
      let const.duty[c] = 1 - (trise - tfall)/period
      let const.power[c] = -iavg*vddc
      let const.edge[c] = max(r90 - r10, f10 - f90)

      * falling ramp A at code 0, 90 to 10% of its own swing
      if c = 0
        let tback = trise - period
        meas tran ramphi max v(xpi.ramp_a) from=$&tback to=$&trise > /dev/null
        meas tran ramplo min v(xpi.ramp_a) from=$&tback to=$&trise > /dev/null
        let level90 = ramplo + 0.9*(ramphi - ramplo)
        let level10 = ramplo + 0.1*(ramphi - ramplo)
        let t90 = -1
        let t10 = -1
        meas tran t90 when v(xpi.ramp_a)=level90 fall=1 td=$&tback > /dev/null
        if t90 > 0
          meas tran t10 when v(xpi.ramp_a)=level10 fall=1 td=$&t90 > /dev/null
        end
        if t10 > 0
          let const.rampfall = t10 - t90
        end
      end
    end
    let f = f + 1
  end
  destroy all
  let q = q + 1
end

if rampfall < 0
  let failed = failed + 1
end

* quadrants 2 and 3 from 0 and 1, after their first codes agree
let mirror_error = 0
let c = 32
while c < 64
  if c - 16*floor(c/16) < mirror_codes
    let gap = delay[c] - delay[c-32] - period/2
    let gap = gap - period*floor(gap/period + 0.5)
    if abs(gap) > mirror_error
      let mirror_error = abs(gap)
    end
  else
    let shifted = delay[c-32] + period/2
    let const.delay[c] = shifted - period*floor(shifted/period)
    let const.duty[c] = duty[c-32]
    let const.power[c] = power[c-32]
    let const.edge[c] = edge[c-32]
  end
  let c = c + 1
end
let mirrorps = mirror_error*1e12
echo "pi_mirror_error_ps = $&mirrorps"
if mirror_error > mirror_limit
  echo "pi: quadrants 2 and 3 do not repeat 0 and 1 half a period later"
  quit 1
end
if failed > 0
  echo "pi: output edge lost at $&failed codes"
  quit 1
end

* power-down: output held low, supply current cut
alter @vpd[pulse] = [ $&vddc $&vddc 0 20p 20p 1u 2u ]
tran 5p 2.85n
meas tran pdout max v(cko) from=1.8n to=2.8n > /dev/null
meas tran pdcurrent avg i(vsup) from=1.8n to=2.8n > /dev/null
if pdout > 0.1*vddc
  echo "pi: output toggles in power-down"
  quit 1
end
let const.pdpower = -pdcurrent*vddc*1e6
destroy all

* unwrap into a monotonic sequence
let unwrapped = delay
let turns = 0
let c = 1
while c < 64
  if delay[c] < delay[c-1] - period/2
    let turns = turns + 1
  end
  if delay[c] > delay[c-1] + period/2
    let turns = turns - 1
  end
  let unwrapped[c] = delay[c] + turns*period
  let c = c + 1
end

* INL against 15.625 ps per code with least-squares offset, DNL with the wrap step
let index = vector(64)
let error = unwrapped - step*index
let inl = (error - mean(error))/step
let dnl = vector(64)*0
let c = 0
while c < 63
  let dnl[c] = (unwrapped[c+1] - unwrapped[c])/step - 1
  let c = c + 1
end
let dnl[63] = (unwrapped[0] + period - unwrapped[63])/step - 1

let c = 0
while c < 64
  let ps = unwrapped[c]*1e12
  if c < 10
    echo "pi_delay_ps_0$&c = $&ps"
  else
    echo "pi_delay_ps_$&c = $&ps"
  end
  let c = c + 1
end
let stepps = (unwrapped[63] - unwrapped[0])/63*1e12
let inlmax = vecmax(abs(inl))
let dnlmax = vecmax(abs(dnl))
let dutymax = vecmax(abs(duty - 0.5))*100
let poweruw = power[8]*1e6
let edgeps = vecmax(edge)*1e12
echo "pi_step_ps = $&stepps"
echo "pi_inl_steps = $&inlmax"
echo "pi_dnl_steps = $&dnlmax"
echo "pi_duty_pct = $&dutymax"
let dutymean = mean(duty)*100
echo "pi_high_mean_pct = $&dutymean"
echo "pi_power_uw = $&poweruw"
let rampps = rampfall*1e12
echo "clkbuf_edge_ps = $&edgeps"
echo "pi_ramp_ps = $&rampps"
let pduw = pdpower
echo "pi_pd_power_uw = $&pduw"
.endc
.end
