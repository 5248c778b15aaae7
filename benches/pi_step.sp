Jaspra phase interpolator: code steps across every quadrant boundary with the control launch swept over the period
.csparam vddc={vdd}

* Step s is launched at tstart + (s-1)*hold, plus settle for every unjudged step
* before it. A hold of 3.125 ns moves the launch by 125 ps against the clock each
* step, so each step type below meets all eight launch times over the eight
* cycles. The unjudged steps jump up to 16 codes and hold for a whole number of
* nanoseconds longer, which moves no launch against the clock. A jump that lands
* on the latch pulse takes effect one period late, and the edge after its first
* period on the new input is up to 6 ps late, so without the extra time the old
* phase of the next, judged step would not have settled.
.param tstart=3n hold=3.125n settle=2n
.csparam tstartc={tstart}
.csparam holdc={hold}
.csparam settlec={settle}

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

* controls, 50 ps edges through 1 kohm
* One cycle of 15 steps: 7-8, 8-7, (to 15), 15-16, 16-15, (to 31), 31-32, 32-31,
* (to 47), 47-48, 48-47, (to 63), 63-0, 0-63, (to 7). Steps in brackets are not judged.
vsel_a sel_a_port 0 pwl(0 0
+ {tstart+3*hold+1*settle} 0 {tstart+3*hold+1*settle+50p} {vdd}
+ {tstart+4*hold+1*settle} {vdd} {tstart+4*hold+1*settle+50p} 0
+ {tstart+5*hold+1*settle} 0 {tstart+5*hold+1*settle+50p} {vdd}
+ {tstart+9*hold+3*settle} {vdd} {tstart+9*hold+3*settle+50p} 0
+ {tstart+10*hold+3*settle} 0 {tstart+10*hold+3*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+18*hold+6*settle} 0 {tstart+18*hold+6*settle+50p} {vdd}
+ {tstart+19*hold+6*settle} {vdd} {tstart+19*hold+6*settle+50p} 0
+ {tstart+20*hold+6*settle} 0 {tstart+20*hold+6*settle+50p} {vdd}
+ {tstart+24*hold+8*settle} {vdd} {tstart+24*hold+8*settle+50p} 0
+ {tstart+25*hold+8*settle} 0 {tstart+25*hold+8*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+33*hold+11*settle} 0 {tstart+33*hold+11*settle+50p} {vdd}
+ {tstart+34*hold+11*settle} {vdd} {tstart+34*hold+11*settle+50p} 0
+ {tstart+35*hold+11*settle} 0 {tstart+35*hold+11*settle+50p} {vdd}
+ {tstart+39*hold+13*settle} {vdd} {tstart+39*hold+13*settle+50p} 0
+ {tstart+40*hold+13*settle} 0 {tstart+40*hold+13*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+48*hold+16*settle} 0 {tstart+48*hold+16*settle+50p} {vdd}
+ {tstart+49*hold+16*settle} {vdd} {tstart+49*hold+16*settle+50p} 0
+ {tstart+50*hold+16*settle} 0 {tstart+50*hold+16*settle+50p} {vdd}
+ {tstart+54*hold+18*settle} {vdd} {tstart+54*hold+18*settle+50p} 0
+ {tstart+55*hold+18*settle} 0 {tstart+55*hold+18*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+63*hold+21*settle} 0 {tstart+63*hold+21*settle+50p} {vdd}
+ {tstart+64*hold+21*settle} {vdd} {tstart+64*hold+21*settle+50p} 0
+ {tstart+65*hold+21*settle} 0 {tstart+65*hold+21*settle+50p} {vdd}
+ {tstart+69*hold+23*settle} {vdd} {tstart+69*hold+23*settle+50p} 0
+ {tstart+70*hold+23*settle} 0 {tstart+70*hold+23*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+78*hold+26*settle} 0 {tstart+78*hold+26*settle+50p} {vdd}
+ {tstart+79*hold+26*settle} {vdd} {tstart+79*hold+26*settle+50p} 0
+ {tstart+80*hold+26*settle} 0 {tstart+80*hold+26*settle+50p} {vdd}
+ {tstart+84*hold+28*settle} {vdd} {tstart+84*hold+28*settle+50p} 0
+ {tstart+85*hold+28*settle} 0 {tstart+85*hold+28*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+93*hold+31*settle} 0 {tstart+93*hold+31*settle+50p} {vdd}
+ {tstart+94*hold+31*settle} {vdd} {tstart+94*hold+31*settle+50p} 0
+ {tstart+95*hold+31*settle} 0 {tstart+95*hold+31*settle+50p} {vdd}
+ {tstart+99*hold+33*settle} {vdd} {tstart+99*hold+33*settle+50p} 0
+ {tstart+100*hold+33*settle} 0 {tstart+100*hold+33*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+108*hold+36*settle} 0 {tstart+108*hold+36*settle+50p} {vdd}
+ {tstart+109*hold+36*settle} {vdd} {tstart+109*hold+36*settle+50p} 0
+ {tstart+110*hold+36*settle} 0 {tstart+110*hold+36*settle+50p} {vdd}
+ {tstart+114*hold+38*settle} {vdd} {tstart+114*hold+38*settle+50p} 0
+ {tstart+115*hold+38*settle} 0 {tstart+115*hold+38*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rsel_a sel_a_port sel_a 1k
vsel_b sel_b_port 0 pwl(0 0
+ {tstart+6*hold+2*settle} 0 {tstart+6*hold+2*settle+50p} {vdd}
+ {tstart+7*hold+2*settle} {vdd} {tstart+7*hold+2*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+12*hold+4*settle} {vdd} {tstart+12*hold+4*settle+50p} 0
+ {tstart+13*hold+4*settle} 0 {tstart+13*hold+4*settle+50p} {vdd}
+ {tstart+14*hold+4*settle} {vdd} {tstart+14*hold+4*settle+50p} 0
+ {tstart+21*hold+7*settle} 0 {tstart+21*hold+7*settle+50p} {vdd}
+ {tstart+22*hold+7*settle} {vdd} {tstart+22*hold+7*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+27*hold+9*settle} {vdd} {tstart+27*hold+9*settle+50p} 0
+ {tstart+28*hold+9*settle} 0 {tstart+28*hold+9*settle+50p} {vdd}
+ {tstart+29*hold+9*settle} {vdd} {tstart+29*hold+9*settle+50p} 0
+ {tstart+36*hold+12*settle} 0 {tstart+36*hold+12*settle+50p} {vdd}
+ {tstart+37*hold+12*settle} {vdd} {tstart+37*hold+12*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+42*hold+14*settle} {vdd} {tstart+42*hold+14*settle+50p} 0
+ {tstart+43*hold+14*settle} 0 {tstart+43*hold+14*settle+50p} {vdd}
+ {tstart+44*hold+14*settle} {vdd} {tstart+44*hold+14*settle+50p} 0
+ {tstart+51*hold+17*settle} 0 {tstart+51*hold+17*settle+50p} {vdd}
+ {tstart+52*hold+17*settle} {vdd} {tstart+52*hold+17*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+57*hold+19*settle} {vdd} {tstart+57*hold+19*settle+50p} 0
+ {tstart+58*hold+19*settle} 0 {tstart+58*hold+19*settle+50p} {vdd}
+ {tstart+59*hold+19*settle} {vdd} {tstart+59*hold+19*settle+50p} 0
+ {tstart+66*hold+22*settle} 0 {tstart+66*hold+22*settle+50p} {vdd}
+ {tstart+67*hold+22*settle} {vdd} {tstart+67*hold+22*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+72*hold+24*settle} {vdd} {tstart+72*hold+24*settle+50p} 0
+ {tstart+73*hold+24*settle} 0 {tstart+73*hold+24*settle+50p} {vdd}
+ {tstart+74*hold+24*settle} {vdd} {tstart+74*hold+24*settle+50p} 0
+ {tstart+81*hold+27*settle} 0 {tstart+81*hold+27*settle+50p} {vdd}
+ {tstart+82*hold+27*settle} {vdd} {tstart+82*hold+27*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+87*hold+29*settle} {vdd} {tstart+87*hold+29*settle+50p} 0
+ {tstart+88*hold+29*settle} 0 {tstart+88*hold+29*settle+50p} {vdd}
+ {tstart+89*hold+29*settle} {vdd} {tstart+89*hold+29*settle+50p} 0
+ {tstart+96*hold+32*settle} 0 {tstart+96*hold+32*settle+50p} {vdd}
+ {tstart+97*hold+32*settle} {vdd} {tstart+97*hold+32*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+102*hold+34*settle} {vdd} {tstart+102*hold+34*settle+50p} 0
+ {tstart+103*hold+34*settle} 0 {tstart+103*hold+34*settle+50p} {vdd}
+ {tstart+104*hold+34*settle} {vdd} {tstart+104*hold+34*settle+50p} 0
+ {tstart+111*hold+37*settle} 0 {tstart+111*hold+37*settle+50p} {vdd}
+ {tstart+112*hold+37*settle} {vdd} {tstart+112*hold+37*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+117*hold+39*settle} {vdd} {tstart+117*hold+39*settle+50p} 0
+ {tstart+118*hold+39*settle} 0 {tstart+118*hold+39*settle+50p} {vdd}
+ {tstart+119*hold+39*settle} {vdd} {tstart+119*hold+39*settle+50p} 0
+ )
rsel_b sel_b_port sel_b 1k
vw0 w0_port 0 pwl(0 {vdd}
+ {tstart+6*hold+2*settle} {vdd} {tstart+6*hold+2*settle+50p} 0
+ {tstart+7*hold+2*settle} 0 {tstart+7*hold+2*settle+50p} {vdd}
+ {tstart+12*hold+4*settle} {vdd} {tstart+12*hold+4*settle+50p} 0
+ {tstart+13*hold+4*settle} 0 {tstart+13*hold+4*settle+50p} {vdd}
+ {tstart+21*hold+7*settle} {vdd} {tstart+21*hold+7*settle+50p} 0
+ {tstart+22*hold+7*settle} 0 {tstart+22*hold+7*settle+50p} {vdd}
+ {tstart+27*hold+9*settle} {vdd} {tstart+27*hold+9*settle+50p} 0
+ {tstart+28*hold+9*settle} 0 {tstart+28*hold+9*settle+50p} {vdd}
+ {tstart+36*hold+12*settle} {vdd} {tstart+36*hold+12*settle+50p} 0
+ {tstart+37*hold+12*settle} 0 {tstart+37*hold+12*settle+50p} {vdd}
+ {tstart+42*hold+14*settle} {vdd} {tstart+42*hold+14*settle+50p} 0
+ {tstart+43*hold+14*settle} 0 {tstart+43*hold+14*settle+50p} {vdd}
+ {tstart+51*hold+17*settle} {vdd} {tstart+51*hold+17*settle+50p} 0
+ {tstart+52*hold+17*settle} 0 {tstart+52*hold+17*settle+50p} {vdd}
+ {tstart+57*hold+19*settle} {vdd} {tstart+57*hold+19*settle+50p} 0
+ {tstart+58*hold+19*settle} 0 {tstart+58*hold+19*settle+50p} {vdd}
+ {tstart+66*hold+22*settle} {vdd} {tstart+66*hold+22*settle+50p} 0
+ {tstart+67*hold+22*settle} 0 {tstart+67*hold+22*settle+50p} {vdd}
+ {tstart+72*hold+24*settle} {vdd} {tstart+72*hold+24*settle+50p} 0
+ {tstart+73*hold+24*settle} 0 {tstart+73*hold+24*settle+50p} {vdd}
+ {tstart+81*hold+27*settle} {vdd} {tstart+81*hold+27*settle+50p} 0
+ {tstart+82*hold+27*settle} 0 {tstart+82*hold+27*settle+50p} {vdd}
+ {tstart+87*hold+29*settle} {vdd} {tstart+87*hold+29*settle+50p} 0
+ {tstart+88*hold+29*settle} 0 {tstart+88*hold+29*settle+50p} {vdd}
+ {tstart+96*hold+32*settle} {vdd} {tstart+96*hold+32*settle+50p} 0
+ {tstart+97*hold+32*settle} 0 {tstart+97*hold+32*settle+50p} {vdd}
+ {tstart+102*hold+34*settle} {vdd} {tstart+102*hold+34*settle+50p} 0
+ {tstart+103*hold+34*settle} 0 {tstart+103*hold+34*settle+50p} {vdd}
+ {tstart+111*hold+37*settle} {vdd} {tstart+111*hold+37*settle+50p} 0
+ {tstart+112*hold+37*settle} 0 {tstart+112*hold+37*settle+50p} {vdd}
+ {tstart+117*hold+39*settle} {vdd} {tstart+117*hold+39*settle+50p} 0
+ {tstart+118*hold+39*settle} 0 {tstart+118*hold+39*settle+50p} {vdd}
+ )
rw0 w0_port w0 1k
vw1 w1_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw1 w1_port w1 1k
vw2 w2_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw2 w2_port w2 1k
vw3 w3_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw3 w3_port w3 1k
vw4 w4_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw4 w4_port w4 1k
vw5 w5_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw5 w5_port w5 1k
vw6 w6_port 0 pwl(0 {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+14*hold+4*settle} 0 {tstart+14*hold+4*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+29*hold+9*settle} 0 {tstart+29*hold+9*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+44*hold+14*settle} 0 {tstart+44*hold+14*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+59*hold+19*settle} 0 {tstart+59*hold+19*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+74*hold+24*settle} 0 {tstart+74*hold+24*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+89*hold+29*settle} 0 {tstart+89*hold+29*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+104*hold+34*settle} 0 {tstart+104*hold+34*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ {tstart+119*hold+39*settle} 0 {tstart+119*hold+39*settle+50p} {vdd}
+ )
rw6 w6_port w6 1k
vw7 w7_port 0 pwl(0 0
+ {tstart+0*hold} 0 {tstart+0*hold+50p} {vdd}
+ {tstart+1*hold} {vdd} {tstart+1*hold+50p} 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+15*hold+5*settle} 0 {tstart+15*hold+5*settle+50p} {vdd}
+ {tstart+16*hold+5*settle} {vdd} {tstart+16*hold+5*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+30*hold+10*settle} 0 {tstart+30*hold+10*settle+50p} {vdd}
+ {tstart+31*hold+10*settle} {vdd} {tstart+31*hold+10*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+45*hold+15*settle} 0 {tstart+45*hold+15*settle+50p} {vdd}
+ {tstart+46*hold+15*settle} {vdd} {tstart+46*hold+15*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+60*hold+20*settle} 0 {tstart+60*hold+20*settle+50p} {vdd}
+ {tstart+61*hold+20*settle} {vdd} {tstart+61*hold+20*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+75*hold+25*settle} 0 {tstart+75*hold+25*settle+50p} {vdd}
+ {tstart+76*hold+25*settle} {vdd} {tstart+76*hold+25*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+90*hold+30*settle} 0 {tstart+90*hold+30*settle+50p} {vdd}
+ {tstart+91*hold+30*settle} {vdd} {tstart+91*hold+30*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+105*hold+35*settle} 0 {tstart+105*hold+35*settle+50p} {vdd}
+ {tstart+106*hold+35*settle} {vdd} {tstart+106*hold+35*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw7 w7_port w7 1k
vw8 w8_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw8 w8_port w8 1k
vw9 w9_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw9 w9_port w9 1k
vw10 w10_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw10 w10_port w10 1k
vw11 w11_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw11 w11_port w11 1k
vw12 w12_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw12 w12_port w12 1k
vw13 w13_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw13 w13_port w13 1k
vw14 w14_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold+1*settle} {vdd} {tstart+5*hold+1*settle+50p} 0
+ {tstart+8*hold+2*settle} 0 {tstart+8*hold+2*settle+50p} {vdd}
+ {tstart+11*hold+3*settle} {vdd} {tstart+11*hold+3*settle+50p} 0
+ {tstart+17*hold+5*settle} 0 {tstart+17*hold+5*settle+50p} {vdd}
+ {tstart+20*hold+6*settle} {vdd} {tstart+20*hold+6*settle+50p} 0
+ {tstart+23*hold+7*settle} 0 {tstart+23*hold+7*settle+50p} {vdd}
+ {tstart+26*hold+8*settle} {vdd} {tstart+26*hold+8*settle+50p} 0
+ {tstart+32*hold+10*settle} 0 {tstart+32*hold+10*settle+50p} {vdd}
+ {tstart+35*hold+11*settle} {vdd} {tstart+35*hold+11*settle+50p} 0
+ {tstart+38*hold+12*settle} 0 {tstart+38*hold+12*settle+50p} {vdd}
+ {tstart+41*hold+13*settle} {vdd} {tstart+41*hold+13*settle+50p} 0
+ {tstart+47*hold+15*settle} 0 {tstart+47*hold+15*settle+50p} {vdd}
+ {tstart+50*hold+16*settle} {vdd} {tstart+50*hold+16*settle+50p} 0
+ {tstart+53*hold+17*settle} 0 {tstart+53*hold+17*settle+50p} {vdd}
+ {tstart+56*hold+18*settle} {vdd} {tstart+56*hold+18*settle+50p} 0
+ {tstart+62*hold+20*settle} 0 {tstart+62*hold+20*settle+50p} {vdd}
+ {tstart+65*hold+21*settle} {vdd} {tstart+65*hold+21*settle+50p} 0
+ {tstart+68*hold+22*settle} 0 {tstart+68*hold+22*settle+50p} {vdd}
+ {tstart+71*hold+23*settle} {vdd} {tstart+71*hold+23*settle+50p} 0
+ {tstart+77*hold+25*settle} 0 {tstart+77*hold+25*settle+50p} {vdd}
+ {tstart+80*hold+26*settle} {vdd} {tstart+80*hold+26*settle+50p} 0
+ {tstart+83*hold+27*settle} 0 {tstart+83*hold+27*settle+50p} {vdd}
+ {tstart+86*hold+28*settle} {vdd} {tstart+86*hold+28*settle+50p} 0
+ {tstart+92*hold+30*settle} 0 {tstart+92*hold+30*settle+50p} {vdd}
+ {tstart+95*hold+31*settle} {vdd} {tstart+95*hold+31*settle+50p} 0
+ {tstart+98*hold+32*settle} 0 {tstart+98*hold+32*settle+50p} {vdd}
+ {tstart+101*hold+33*settle} {vdd} {tstart+101*hold+33*settle+50p} 0
+ {tstart+107*hold+35*settle} 0 {tstart+107*hold+35*settle+50p} {vdd}
+ {tstart+110*hold+36*settle} {vdd} {tstart+110*hold+36*settle+50p} 0
+ {tstart+113*hold+37*settle} 0 {tstart+113*hold+37*settle+50p} {vdd}
+ {tstart+116*hold+38*settle} {vdd} {tstart+116*hold+38*settle+50p} 0
+ )
rw14 w14_port w14 1k
vw15 w15_port 0 pwl(0 0
+ {tstart+3*hold+1*settle} 0 {tstart+3*hold+1*settle+50p} {vdd}
+ {tstart+4*hold+1*settle} {vdd} {tstart+4*hold+1*settle+50p} 0
+ {tstart+9*hold+3*settle} 0 {tstart+9*hold+3*settle+50p} {vdd}
+ {tstart+10*hold+3*settle} {vdd} {tstart+10*hold+3*settle+50p} 0
+ {tstart+18*hold+6*settle} 0 {tstart+18*hold+6*settle+50p} {vdd}
+ {tstart+19*hold+6*settle} {vdd} {tstart+19*hold+6*settle+50p} 0
+ {tstart+24*hold+8*settle} 0 {tstart+24*hold+8*settle+50p} {vdd}
+ {tstart+25*hold+8*settle} {vdd} {tstart+25*hold+8*settle+50p} 0
+ {tstart+33*hold+11*settle} 0 {tstart+33*hold+11*settle+50p} {vdd}
+ {tstart+34*hold+11*settle} {vdd} {tstart+34*hold+11*settle+50p} 0
+ {tstart+39*hold+13*settle} 0 {tstart+39*hold+13*settle+50p} {vdd}
+ {tstart+40*hold+13*settle} {vdd} {tstart+40*hold+13*settle+50p} 0
+ {tstart+48*hold+16*settle} 0 {tstart+48*hold+16*settle+50p} {vdd}
+ {tstart+49*hold+16*settle} {vdd} {tstart+49*hold+16*settle+50p} 0
+ {tstart+54*hold+18*settle} 0 {tstart+54*hold+18*settle+50p} {vdd}
+ {tstart+55*hold+18*settle} {vdd} {tstart+55*hold+18*settle+50p} 0
+ {tstart+63*hold+21*settle} 0 {tstart+63*hold+21*settle+50p} {vdd}
+ {tstart+64*hold+21*settle} {vdd} {tstart+64*hold+21*settle+50p} 0
+ {tstart+69*hold+23*settle} 0 {tstart+69*hold+23*settle+50p} {vdd}
+ {tstart+70*hold+23*settle} {vdd} {tstart+70*hold+23*settle+50p} 0
+ {tstart+78*hold+26*settle} 0 {tstart+78*hold+26*settle+50p} {vdd}
+ {tstart+79*hold+26*settle} {vdd} {tstart+79*hold+26*settle+50p} 0
+ {tstart+84*hold+28*settle} 0 {tstart+84*hold+28*settle+50p} {vdd}
+ {tstart+85*hold+28*settle} {vdd} {tstart+85*hold+28*settle+50p} 0
+ {tstart+93*hold+31*settle} 0 {tstart+93*hold+31*settle+50p} {vdd}
+ {tstart+94*hold+31*settle} {vdd} {tstart+94*hold+31*settle+50p} 0
+ {tstart+99*hold+33*settle} 0 {tstart+99*hold+33*settle+50p} {vdd}
+ {tstart+100*hold+33*settle} {vdd} {tstart+100*hold+33*settle+50p} 0
+ {tstart+108*hold+36*settle} 0 {tstart+108*hold+36*settle+50p} {vdd}
+ {tstart+109*hold+36*settle} {vdd} {tstart+109*hold+36*settle+50p} 0
+ {tstart+114*hold+38*settle} 0 {tstart+114*hold+38*settle+50p} {vdd}
+ {tstart+115*hold+38*settle} {vdd} {tstart+115*hold+38*settle+50p} 0
+ )
rw15 w15_port w15 1k
vpd pd 0 0

xpi ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 pd ck vdd 0 pi_slice
xbuf ck cko vdd 0 clkbuf

* 3 slicer clocks at 15 fF, demux and divider 30 fF, 50 fF wire estimate
cload cko 0 125f

.control
set num_threads=1
save v(cko)
let half = vddc/2
let period = 1e-9
let step = period/64
let tedge = 125e-12
let nstep = 120
let tend = tstartc + nstep*holdc + 40*settlec
tran 5p $&tend

* For every judged step: the old phase from the last edge before the launch, the
* new one from the last edge before the next launch, and every edge in between
* measured against the interval from old to new (wrapped to the nearest period).
* Every judged step is one code, so the phase must also move by one step. A
* control that never reaches its latch would otherwise pass as a clean step.
compose judged values 0 1 3 4 6 7 9 10 12 13
let worst = 0
let worstat = 0
let failed = 0
let count = 0
let s = 1
while s <= nstep
  let j = s - 1 - 15*floor((s - 1)/15)
  let take = 0
  let k = 0
  while k < 10
    if judged[k] = j
      let take = 1
    end
    let k = k + 1
  end
  if take = 1
    let tlaunch = tstartc + (s - 1)*holdc + (5*floor((s - 1)/15) + floor(j/3))*settlec
    let tnext = tlaunch + holdc
    let told = -1
    let tnew = -1
    let tback = tlaunch - period
    meas tran told when v(cko)=half rise=1 td=$&tback > /dev/null
    let tback = tnext - period
    meas tran tnew when v(cko)=half rise=1 td=$&tback > /dev/null
    if told < tlaunch - period | told > tlaunch | tnew < tnext - period | tnew > tnext
      let failed = failed + 1
    else
      let x = tnew - told
      let dnew = x - period*floor(x/period + 0.5)
      if abs(abs(dnew)/step - 1) > 0.5
        echo "pi_step: the step launched at $&tlaunch moved the phase by $&dnew"
        let failed = failed + 1
      end
      let low = min(0, dnew)
      let high = max(0, dnew)
      let r = 1
      while r <= 4
        let tr = -1
        meas tran tr when v(cko)=half rise=$&r td=$&tlaunch > /dev/null
        if tr < tlaunch
          let failed = failed + 1
        end
        if tr > tlaunch & tr < tnew - 1p
          let x = tr - told
          let d = x - period*floor(x/period + 0.5)
          let excess = max(0, max(d - high, low - d))/step
          if excess > worst
            let worst = excess
            let worstat = tr
          end
          let count = count + 1
        end
        let r = r + 1
      end
    end
  end
  let s = s + 1
end

if failed > 0 | count < 160
  echo "pi_step: $&failed edges missing, $&count judged"
  quit 1
end
let worstns = worstat*1e9
echo "worst excess at $&worstns ns, $&count edges judged"
echo "pi_step_excess_steps = $&worst"
if worst > 1
  echo "pi_step: an output period lands more than one step beyond the line"
  quit 1
end
.endc
.end
