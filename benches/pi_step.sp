Jaspra phase interpolator: code steps through all 64 codes up and down with the clocks running
.csparam vddc={vdd}

* code k is applied at tstart + k*hold, and 1.15 ns walks the change across the clock period
.param tstart=2n hold=1.15n dsel=0 dweight=200p
.csparam tend={tstart+129*hold}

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

* other three slices (34 fF on average) and 40 fF of wire estimate
cph0 ph0 0 74f
cph90 ph90 0 74f
cph180 ph180 0 74f
cph270 ph270 0 74f

* code 0 to 63, back to 0, then down through 63 to 0, one code per hold
* Selection and weights move dsel and dweight after each change, with 50 ps edges.
va0 a0 0 pwl(0 {vdd}
+ {tstart+16*hold+dsel} {vdd} {tstart+16*hold+dsel+50p} 0
+ {tstart+48*hold+dsel} 0 {tstart+48*hold+dsel+50p} {vdd}
+ {tstart+81*hold+dsel} {vdd} {tstart+81*hold+dsel+50p} 0
+ {tstart+113*hold+dsel} 0 {tstart+113*hold+dsel+50p} {vdd}
+ )
va180 a180 0 pwl(0 0
+ {tstart+16*hold+dsel} 0 {tstart+16*hold+dsel+50p} {vdd}
+ {tstart+48*hold+dsel} {vdd} {tstart+48*hold+dsel+50p} 0
+ {tstart+81*hold+dsel} 0 {tstart+81*hold+dsel+50p} {vdd}
+ {tstart+113*hold+dsel} {vdd} {tstart+113*hold+dsel+50p} 0
+ )
vb90 b90 0 pwl(0 {vdd}
+ {tstart+32*hold+dsel} {vdd} {tstart+32*hold+dsel+50p} 0
+ {tstart+64*hold+dsel} 0 {tstart+64*hold+dsel+50p} {vdd}
+ {tstart+65*hold+dsel} {vdd} {tstart+65*hold+dsel+50p} 0
+ {tstart+97*hold+dsel} 0 {tstart+97*hold+dsel+50p} {vdd}
+ )
vb270 b270 0 pwl(0 0
+ {tstart+32*hold+dsel} 0 {tstart+32*hold+dsel+50p} {vdd}
+ {tstart+64*hold+dsel} {vdd} {tstart+64*hold+dsel+50p} 0
+ {tstart+65*hold+dsel} 0 {tstart+65*hold+dsel+50p} {vdd}
+ {tstart+97*hold+dsel} {vdd} {tstart+97*hold+dsel+50p} 0
+ )
vw0 w0 0 pwl(0 0
+ {tstart+1*hold+dweight} 0 {tstart+1*hold+dweight+50p} {vdd}
+ {tstart+32*hold+dweight} {vdd} {tstart+32*hold+dweight+50p} 0
+ {tstart+33*hold+dweight} 0 {tstart+33*hold+dweight+50p} {vdd}
+ {tstart+64*hold+dweight} {vdd} {tstart+64*hold+dweight+50p} 0
+ {tstart+65*hold+dweight} 0 {tstart+65*hold+dweight+50p} {vdd}
+ {tstart+96*hold+dweight} {vdd} {tstart+96*hold+dweight+50p} 0
+ {tstart+97*hold+dweight} 0 {tstart+97*hold+dweight+50p} {vdd}
+ {tstart+128*hold+dweight} {vdd} {tstart+128*hold+dweight+50p} 0
+ )
vw1 w1 0 pwl(0 0
+ {tstart+2*hold+dweight} 0 {tstart+2*hold+dweight+50p} {vdd}
+ {tstart+31*hold+dweight} {vdd} {tstart+31*hold+dweight+50p} 0
+ {tstart+34*hold+dweight} 0 {tstart+34*hold+dweight+50p} {vdd}
+ {tstart+63*hold+dweight} {vdd} {tstart+63*hold+dweight+50p} 0
+ {tstart+66*hold+dweight} 0 {tstart+66*hold+dweight+50p} {vdd}
+ {tstart+95*hold+dweight} {vdd} {tstart+95*hold+dweight+50p} 0
+ {tstart+98*hold+dweight} 0 {tstart+98*hold+dweight+50p} {vdd}
+ {tstart+127*hold+dweight} {vdd} {tstart+127*hold+dweight+50p} 0
+ )
vw2 w2 0 pwl(0 0
+ {tstart+3*hold+dweight} 0 {tstart+3*hold+dweight+50p} {vdd}
+ {tstart+30*hold+dweight} {vdd} {tstart+30*hold+dweight+50p} 0
+ {tstart+35*hold+dweight} 0 {tstart+35*hold+dweight+50p} {vdd}
+ {tstart+62*hold+dweight} {vdd} {tstart+62*hold+dweight+50p} 0
+ {tstart+67*hold+dweight} 0 {tstart+67*hold+dweight+50p} {vdd}
+ {tstart+94*hold+dweight} {vdd} {tstart+94*hold+dweight+50p} 0
+ {tstart+99*hold+dweight} 0 {tstart+99*hold+dweight+50p} {vdd}
+ {tstart+126*hold+dweight} {vdd} {tstart+126*hold+dweight+50p} 0
+ )
vw3 w3 0 pwl(0 0
+ {tstart+4*hold+dweight} 0 {tstart+4*hold+dweight+50p} {vdd}
+ {tstart+29*hold+dweight} {vdd} {tstart+29*hold+dweight+50p} 0
+ {tstart+36*hold+dweight} 0 {tstart+36*hold+dweight+50p} {vdd}
+ {tstart+61*hold+dweight} {vdd} {tstart+61*hold+dweight+50p} 0
+ {tstart+68*hold+dweight} 0 {tstart+68*hold+dweight+50p} {vdd}
+ {tstart+93*hold+dweight} {vdd} {tstart+93*hold+dweight+50p} 0
+ {tstart+100*hold+dweight} 0 {tstart+100*hold+dweight+50p} {vdd}
+ {tstart+125*hold+dweight} {vdd} {tstart+125*hold+dweight+50p} 0
+ )
vw4 w4 0 pwl(0 0
+ {tstart+5*hold+dweight} 0 {tstart+5*hold+dweight+50p} {vdd}
+ {tstart+28*hold+dweight} {vdd} {tstart+28*hold+dweight+50p} 0
+ {tstart+37*hold+dweight} 0 {tstart+37*hold+dweight+50p} {vdd}
+ {tstart+60*hold+dweight} {vdd} {tstart+60*hold+dweight+50p} 0
+ {tstart+69*hold+dweight} 0 {tstart+69*hold+dweight+50p} {vdd}
+ {tstart+92*hold+dweight} {vdd} {tstart+92*hold+dweight+50p} 0
+ {tstart+101*hold+dweight} 0 {tstart+101*hold+dweight+50p} {vdd}
+ {tstart+124*hold+dweight} {vdd} {tstart+124*hold+dweight+50p} 0
+ )
vw5 w5 0 pwl(0 0
+ {tstart+6*hold+dweight} 0 {tstart+6*hold+dweight+50p} {vdd}
+ {tstart+27*hold+dweight} {vdd} {tstart+27*hold+dweight+50p} 0
+ {tstart+38*hold+dweight} 0 {tstart+38*hold+dweight+50p} {vdd}
+ {tstart+59*hold+dweight} {vdd} {tstart+59*hold+dweight+50p} 0
+ {tstart+70*hold+dweight} 0 {tstart+70*hold+dweight+50p} {vdd}
+ {tstart+91*hold+dweight} {vdd} {tstart+91*hold+dweight+50p} 0
+ {tstart+102*hold+dweight} 0 {tstart+102*hold+dweight+50p} {vdd}
+ {tstart+123*hold+dweight} {vdd} {tstart+123*hold+dweight+50p} 0
+ )
vw6 w6 0 pwl(0 0
+ {tstart+7*hold+dweight} 0 {tstart+7*hold+dweight+50p} {vdd}
+ {tstart+26*hold+dweight} {vdd} {tstart+26*hold+dweight+50p} 0
+ {tstart+39*hold+dweight} 0 {tstart+39*hold+dweight+50p} {vdd}
+ {tstart+58*hold+dweight} {vdd} {tstart+58*hold+dweight+50p} 0
+ {tstart+71*hold+dweight} 0 {tstart+71*hold+dweight+50p} {vdd}
+ {tstart+90*hold+dweight} {vdd} {tstart+90*hold+dweight+50p} 0
+ {tstart+103*hold+dweight} 0 {tstart+103*hold+dweight+50p} {vdd}
+ {tstart+122*hold+dweight} {vdd} {tstart+122*hold+dweight+50p} 0
+ )
vw7 w7 0 pwl(0 0
+ {tstart+8*hold+dweight} 0 {tstart+8*hold+dweight+50p} {vdd}
+ {tstart+25*hold+dweight} {vdd} {tstart+25*hold+dweight+50p} 0
+ {tstart+40*hold+dweight} 0 {tstart+40*hold+dweight+50p} {vdd}
+ {tstart+57*hold+dweight} {vdd} {tstart+57*hold+dweight+50p} 0
+ {tstart+72*hold+dweight} 0 {tstart+72*hold+dweight+50p} {vdd}
+ {tstart+89*hold+dweight} {vdd} {tstart+89*hold+dweight+50p} 0
+ {tstart+104*hold+dweight} 0 {tstart+104*hold+dweight+50p} {vdd}
+ {tstart+121*hold+dweight} {vdd} {tstart+121*hold+dweight+50p} 0
+ )
vw8 w8 0 pwl(0 0
+ {tstart+9*hold+dweight} 0 {tstart+9*hold+dweight+50p} {vdd}
+ {tstart+24*hold+dweight} {vdd} {tstart+24*hold+dweight+50p} 0
+ {tstart+41*hold+dweight} 0 {tstart+41*hold+dweight+50p} {vdd}
+ {tstart+56*hold+dweight} {vdd} {tstart+56*hold+dweight+50p} 0
+ {tstart+73*hold+dweight} 0 {tstart+73*hold+dweight+50p} {vdd}
+ {tstart+88*hold+dweight} {vdd} {tstart+88*hold+dweight+50p} 0
+ {tstart+105*hold+dweight} 0 {tstart+105*hold+dweight+50p} {vdd}
+ {tstart+120*hold+dweight} {vdd} {tstart+120*hold+dweight+50p} 0
+ )
vw9 w9 0 pwl(0 0
+ {tstart+10*hold+dweight} 0 {tstart+10*hold+dweight+50p} {vdd}
+ {tstart+23*hold+dweight} {vdd} {tstart+23*hold+dweight+50p} 0
+ {tstart+42*hold+dweight} 0 {tstart+42*hold+dweight+50p} {vdd}
+ {tstart+55*hold+dweight} {vdd} {tstart+55*hold+dweight+50p} 0
+ {tstart+74*hold+dweight} 0 {tstart+74*hold+dweight+50p} {vdd}
+ {tstart+87*hold+dweight} {vdd} {tstart+87*hold+dweight+50p} 0
+ {tstart+106*hold+dweight} 0 {tstart+106*hold+dweight+50p} {vdd}
+ {tstart+119*hold+dweight} {vdd} {tstart+119*hold+dweight+50p} 0
+ )
vw10 w10 0 pwl(0 0
+ {tstart+11*hold+dweight} 0 {tstart+11*hold+dweight+50p} {vdd}
+ {tstart+22*hold+dweight} {vdd} {tstart+22*hold+dweight+50p} 0
+ {tstart+43*hold+dweight} 0 {tstart+43*hold+dweight+50p} {vdd}
+ {tstart+54*hold+dweight} {vdd} {tstart+54*hold+dweight+50p} 0
+ {tstart+75*hold+dweight} 0 {tstart+75*hold+dweight+50p} {vdd}
+ {tstart+86*hold+dweight} {vdd} {tstart+86*hold+dweight+50p} 0
+ {tstart+107*hold+dweight} 0 {tstart+107*hold+dweight+50p} {vdd}
+ {tstart+118*hold+dweight} {vdd} {tstart+118*hold+dweight+50p} 0
+ )
vw11 w11 0 pwl(0 0
+ {tstart+12*hold+dweight} 0 {tstart+12*hold+dweight+50p} {vdd}
+ {tstart+21*hold+dweight} {vdd} {tstart+21*hold+dweight+50p} 0
+ {tstart+44*hold+dweight} 0 {tstart+44*hold+dweight+50p} {vdd}
+ {tstart+53*hold+dweight} {vdd} {tstart+53*hold+dweight+50p} 0
+ {tstart+76*hold+dweight} 0 {tstart+76*hold+dweight+50p} {vdd}
+ {tstart+85*hold+dweight} {vdd} {tstart+85*hold+dweight+50p} 0
+ {tstart+108*hold+dweight} 0 {tstart+108*hold+dweight+50p} {vdd}
+ {tstart+117*hold+dweight} {vdd} {tstart+117*hold+dweight+50p} 0
+ )
vw12 w12 0 pwl(0 0
+ {tstart+13*hold+dweight} 0 {tstart+13*hold+dweight+50p} {vdd}
+ {tstart+20*hold+dweight} {vdd} {tstart+20*hold+dweight+50p} 0
+ {tstart+45*hold+dweight} 0 {tstart+45*hold+dweight+50p} {vdd}
+ {tstart+52*hold+dweight} {vdd} {tstart+52*hold+dweight+50p} 0
+ {tstart+77*hold+dweight} 0 {tstart+77*hold+dweight+50p} {vdd}
+ {tstart+84*hold+dweight} {vdd} {tstart+84*hold+dweight+50p} 0
+ {tstart+109*hold+dweight} 0 {tstart+109*hold+dweight+50p} {vdd}
+ {tstart+116*hold+dweight} {vdd} {tstart+116*hold+dweight+50p} 0
+ )
vw13 w13 0 pwl(0 0
+ {tstart+14*hold+dweight} 0 {tstart+14*hold+dweight+50p} {vdd}
+ {tstart+19*hold+dweight} {vdd} {tstart+19*hold+dweight+50p} 0
+ {tstart+46*hold+dweight} 0 {tstart+46*hold+dweight+50p} {vdd}
+ {tstart+51*hold+dweight} {vdd} {tstart+51*hold+dweight+50p} 0
+ {tstart+78*hold+dweight} 0 {tstart+78*hold+dweight+50p} {vdd}
+ {tstart+83*hold+dweight} {vdd} {tstart+83*hold+dweight+50p} 0
+ {tstart+110*hold+dweight} 0 {tstart+110*hold+dweight+50p} {vdd}
+ {tstart+115*hold+dweight} {vdd} {tstart+115*hold+dweight+50p} 0
+ )
vw14 w14 0 pwl(0 0
+ {tstart+15*hold+dweight} 0 {tstart+15*hold+dweight+50p} {vdd}
+ {tstart+18*hold+dweight} {vdd} {tstart+18*hold+dweight+50p} 0
+ {tstart+47*hold+dweight} 0 {tstart+47*hold+dweight+50p} {vdd}
+ {tstart+50*hold+dweight} {vdd} {tstart+50*hold+dweight+50p} 0
+ {tstart+79*hold+dweight} 0 {tstart+79*hold+dweight+50p} {vdd}
+ {tstart+82*hold+dweight} {vdd} {tstart+82*hold+dweight+50p} 0
+ {tstart+111*hold+dweight} 0 {tstart+111*hold+dweight+50p} {vdd}
+ {tstart+114*hold+dweight} {vdd} {tstart+114*hold+dweight+50p} 0
+ )
vw15 w15 0 pwl(0 0
+ {tstart+16*hold+dweight} 0 {tstart+16*hold+dweight+50p} {vdd}
+ {tstart+17*hold+dweight} {vdd} {tstart+17*hold+dweight+50p} 0
+ {tstart+48*hold+dweight} 0 {tstart+48*hold+dweight+50p} {vdd}
+ {tstart+49*hold+dweight} {vdd} {tstart+49*hold+dweight+50p} 0
+ {tstart+80*hold+dweight} 0 {tstart+80*hold+dweight+50p} {vdd}
+ {tstart+81*hold+dweight} {vdd} {tstart+81*hold+dweight+50p} 0
+ {tstart+112*hold+dweight} 0 {tstart+112*hold+dweight+50p} {vdd}
+ {tstart+113*hold+dweight} {vdd} {tstart+113*hold+dweight+50p} 0
+ )
vpd pd 0 0

xpi ph0 ph90 ph180 ph270 a0 a180 b90 b270 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 pd ck vdd 0 pi_slice
xbuf ck cko vdd 0 clkbuf

* 3 slicer clocks at 15 fF, demux and divider 30 fF, 50 fF wire estimate
cload cko 0 125f

.control
set num_threads=1
save v(cko)
let half = vddc/2
let period = 1e-9
let step = period/64
let from = 1.5e-9
let failed = 0

setplot const
let minhigh = vector(2)*0
let minlow = vector(2)*0
let maxjump = vector(2)*0
let run = 0
while run < 2
  if run = 1
    alterparam dsel = 200p
    alterparam dweight = 0
    reset
  end
  tran 5p $&tend

  * walk the output once: every vdd/2 crossing after the settling time, interpolated
  let out = v(cko)
  let n = length(out)
  let above = out gt half
  let change = above[1,n-1] - above[0,n-2]
  let high = 1
  let low = 1
  let jump = 0
  let where = 0
  let nrise = 0
  let nfall = 0
  let lastrise = -1
  let lastfall = -1
  let k = 0
  while k < n - 1
    if change[k] ne 0
      let t = time[k] + (half - out[k])*(time[k+1] - time[k])/(out[k+1] - out[k])
      if t > from
        if change[k] > 0
          if lastfall > 0
            let low = min(low, t - lastfall)
          end
          if lastrise > 0
            let moved = abs(t - lastrise - period)
            if moved > jump
              let jump = moved
              let where = t
            end
          end
          let lastrise = t
          let nrise = nrise + 1
        else
          if lastrise > 0
            let high = min(high, t - lastrise)
          end
          let lastfall = t
          let nfall = nfall + 1
        end
      end
    end
    let k = k + 1
  end
  if nrise < 100 | nfall < 100
    let failed = failed + 1
  end

  let const.minhigh[run] = high
  let const.minlow[run] = low
  let const.maxjump[run] = jump/step
  let whens = where*1e9
  echo "run $&run largest jump at $&whens ns"
  destroy all
  let run = run + 1
end

if failed > 0
  echo "error: pi_step bench lost output edges"
  quit
end

let highps = vecmin(minhigh)*1e12
let lowps = vecmin(minlow)*1e12
let jumps = vecmax(maxjump)
let high0 = minhigh[0]*1e12
let high1 = minhigh[1]*1e12
let low0 = minlow[0]*1e12
let low1 = minlow[1]*1e12
let jump0 = maxjump[0]
let jump1 = maxjump[1]
echo "selection first: high $&high0 ps, low $&low0 ps, jump $&jump0 steps"
echo "weights first: high $&high1 ps, low $&low1 ps, jump $&jump1 steps"
echo "pi_step_min_high_ps = $&highps"
echo "pi_step_min_low_ps = $&lowps"
echo "pi_step_max_jump_steps = $&jumps"
.endc
.end
