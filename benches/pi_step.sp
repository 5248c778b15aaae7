Jaspra phase interpolator: code steps across every quadrant boundary with the control launch swept over the period
.csparam vddc={vdd}

* Step s is launched at tstart + (s-1)*hold. A hold of 3.125 ns moves the
* launch by 125 ps against the clock each step, so each step type below meets
* all eight launch times over the eight cycles.
.param tstart=3n hold=3.125n
.csparam tstartc={tstart}
.csparam holdc={hold}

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
+ {tstart+3*hold} 0 {tstart+3*hold+50p} {vdd}
+ {tstart+4*hold} {vdd} {tstart+4*hold+50p} 0
+ {tstart+5*hold} 0 {tstart+5*hold+50p} {vdd}
+ {tstart+9*hold} {vdd} {tstart+9*hold+50p} 0
+ {tstart+10*hold} 0 {tstart+10*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+18*hold} 0 {tstart+18*hold+50p} {vdd}
+ {tstart+19*hold} {vdd} {tstart+19*hold+50p} 0
+ {tstart+20*hold} 0 {tstart+20*hold+50p} {vdd}
+ {tstart+24*hold} {vdd} {tstart+24*hold+50p} 0
+ {tstart+25*hold} 0 {tstart+25*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+33*hold} 0 {tstart+33*hold+50p} {vdd}
+ {tstart+34*hold} {vdd} {tstart+34*hold+50p} 0
+ {tstart+35*hold} 0 {tstart+35*hold+50p} {vdd}
+ {tstart+39*hold} {vdd} {tstart+39*hold+50p} 0
+ {tstart+40*hold} 0 {tstart+40*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+48*hold} 0 {tstart+48*hold+50p} {vdd}
+ {tstart+49*hold} {vdd} {tstart+49*hold+50p} 0
+ {tstart+50*hold} 0 {tstart+50*hold+50p} {vdd}
+ {tstart+54*hold} {vdd} {tstart+54*hold+50p} 0
+ {tstart+55*hold} 0 {tstart+55*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+63*hold} 0 {tstart+63*hold+50p} {vdd}
+ {tstart+64*hold} {vdd} {tstart+64*hold+50p} 0
+ {tstart+65*hold} 0 {tstart+65*hold+50p} {vdd}
+ {tstart+69*hold} {vdd} {tstart+69*hold+50p} 0
+ {tstart+70*hold} 0 {tstart+70*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+78*hold} 0 {tstart+78*hold+50p} {vdd}
+ {tstart+79*hold} {vdd} {tstart+79*hold+50p} 0
+ {tstart+80*hold} 0 {tstart+80*hold+50p} {vdd}
+ {tstart+84*hold} {vdd} {tstart+84*hold+50p} 0
+ {tstart+85*hold} 0 {tstart+85*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+93*hold} 0 {tstart+93*hold+50p} {vdd}
+ {tstart+94*hold} {vdd} {tstart+94*hold+50p} 0
+ {tstart+95*hold} 0 {tstart+95*hold+50p} {vdd}
+ {tstart+99*hold} {vdd} {tstart+99*hold+50p} 0
+ {tstart+100*hold} 0 {tstart+100*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+108*hold} 0 {tstart+108*hold+50p} {vdd}
+ {tstart+109*hold} {vdd} {tstart+109*hold+50p} 0
+ {tstart+110*hold} 0 {tstart+110*hold+50p} {vdd}
+ {tstart+114*hold} {vdd} {tstart+114*hold+50p} 0
+ {tstart+115*hold} 0 {tstart+115*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rsel_a sel_a_port sel_a 1k
vsel_b sel_b_port 0 pwl(0 0
+ {tstart+6*hold} 0 {tstart+6*hold+50p} {vdd}
+ {tstart+7*hold} {vdd} {tstart+7*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+12*hold} {vdd} {tstart+12*hold+50p} 0
+ {tstart+13*hold} 0 {tstart+13*hold+50p} {vdd}
+ {tstart+14*hold} {vdd} {tstart+14*hold+50p} 0
+ {tstart+21*hold} 0 {tstart+21*hold+50p} {vdd}
+ {tstart+22*hold} {vdd} {tstart+22*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+27*hold} {vdd} {tstart+27*hold+50p} 0
+ {tstart+28*hold} 0 {tstart+28*hold+50p} {vdd}
+ {tstart+29*hold} {vdd} {tstart+29*hold+50p} 0
+ {tstart+36*hold} 0 {tstart+36*hold+50p} {vdd}
+ {tstart+37*hold} {vdd} {tstart+37*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+42*hold} {vdd} {tstart+42*hold+50p} 0
+ {tstart+43*hold} 0 {tstart+43*hold+50p} {vdd}
+ {tstart+44*hold} {vdd} {tstart+44*hold+50p} 0
+ {tstart+51*hold} 0 {tstart+51*hold+50p} {vdd}
+ {tstart+52*hold} {vdd} {tstart+52*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+57*hold} {vdd} {tstart+57*hold+50p} 0
+ {tstart+58*hold} 0 {tstart+58*hold+50p} {vdd}
+ {tstart+59*hold} {vdd} {tstart+59*hold+50p} 0
+ {tstart+66*hold} 0 {tstart+66*hold+50p} {vdd}
+ {tstart+67*hold} {vdd} {tstart+67*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+72*hold} {vdd} {tstart+72*hold+50p} 0
+ {tstart+73*hold} 0 {tstart+73*hold+50p} {vdd}
+ {tstart+74*hold} {vdd} {tstart+74*hold+50p} 0
+ {tstart+81*hold} 0 {tstart+81*hold+50p} {vdd}
+ {tstart+82*hold} {vdd} {tstart+82*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+87*hold} {vdd} {tstart+87*hold+50p} 0
+ {tstart+88*hold} 0 {tstart+88*hold+50p} {vdd}
+ {tstart+89*hold} {vdd} {tstart+89*hold+50p} 0
+ {tstart+96*hold} 0 {tstart+96*hold+50p} {vdd}
+ {tstart+97*hold} {vdd} {tstart+97*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+102*hold} {vdd} {tstart+102*hold+50p} 0
+ {tstart+103*hold} 0 {tstart+103*hold+50p} {vdd}
+ {tstart+104*hold} {vdd} {tstart+104*hold+50p} 0
+ {tstart+111*hold} 0 {tstart+111*hold+50p} {vdd}
+ {tstart+112*hold} {vdd} {tstart+112*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+117*hold} {vdd} {tstart+117*hold+50p} 0
+ {tstart+118*hold} 0 {tstart+118*hold+50p} {vdd}
+ {tstart+119*hold} {vdd} {tstart+119*hold+50p} 0
+ )
rsel_b sel_b_port sel_b 1k
vw0 w0_port 0 pwl(0 {vdd}
+ {tstart+6*hold} {vdd} {tstart+6*hold+50p} 0
+ {tstart+7*hold} 0 {tstart+7*hold+50p} {vdd}
+ {tstart+12*hold} {vdd} {tstart+12*hold+50p} 0
+ {tstart+13*hold} 0 {tstart+13*hold+50p} {vdd}
+ {tstart+21*hold} {vdd} {tstart+21*hold+50p} 0
+ {tstart+22*hold} 0 {tstart+22*hold+50p} {vdd}
+ {tstart+27*hold} {vdd} {tstart+27*hold+50p} 0
+ {tstart+28*hold} 0 {tstart+28*hold+50p} {vdd}
+ {tstart+36*hold} {vdd} {tstart+36*hold+50p} 0
+ {tstart+37*hold} 0 {tstart+37*hold+50p} {vdd}
+ {tstart+42*hold} {vdd} {tstart+42*hold+50p} 0
+ {tstart+43*hold} 0 {tstart+43*hold+50p} {vdd}
+ {tstart+51*hold} {vdd} {tstart+51*hold+50p} 0
+ {tstart+52*hold} 0 {tstart+52*hold+50p} {vdd}
+ {tstart+57*hold} {vdd} {tstart+57*hold+50p} 0
+ {tstart+58*hold} 0 {tstart+58*hold+50p} {vdd}
+ {tstart+66*hold} {vdd} {tstart+66*hold+50p} 0
+ {tstart+67*hold} 0 {tstart+67*hold+50p} {vdd}
+ {tstart+72*hold} {vdd} {tstart+72*hold+50p} 0
+ {tstart+73*hold} 0 {tstart+73*hold+50p} {vdd}
+ {tstart+81*hold} {vdd} {tstart+81*hold+50p} 0
+ {tstart+82*hold} 0 {tstart+82*hold+50p} {vdd}
+ {tstart+87*hold} {vdd} {tstart+87*hold+50p} 0
+ {tstart+88*hold} 0 {tstart+88*hold+50p} {vdd}
+ {tstart+96*hold} {vdd} {tstart+96*hold+50p} 0
+ {tstart+97*hold} 0 {tstart+97*hold+50p} {vdd}
+ {tstart+102*hold} {vdd} {tstart+102*hold+50p} 0
+ {tstart+103*hold} 0 {tstart+103*hold+50p} {vdd}
+ {tstart+111*hold} {vdd} {tstart+111*hold+50p} 0
+ {tstart+112*hold} 0 {tstart+112*hold+50p} {vdd}
+ {tstart+117*hold} {vdd} {tstart+117*hold+50p} 0
+ {tstart+118*hold} 0 {tstart+118*hold+50p} {vdd}
+ )
rw0 w0_port w0 1k
vw1 w1_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw1 w1_port w1 1k
vw2 w2_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw2 w2_port w2 1k
vw3 w3_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw3 w3_port w3 1k
vw4 w4_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw4 w4_port w4 1k
vw5 w5_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw5 w5_port w5 1k
vw6 w6_port 0 pwl(0 {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+14*hold} 0 {tstart+14*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+29*hold} 0 {tstart+29*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+44*hold} 0 {tstart+44*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+59*hold} 0 {tstart+59*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+74*hold} 0 {tstart+74*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+89*hold} 0 {tstart+89*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+104*hold} 0 {tstart+104*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ {tstart+119*hold} 0 {tstart+119*hold+50p} {vdd}
+ )
rw6 w6_port w6 1k
vw7 w7_port 0 pwl(0 0
+ {tstart+0*hold} 0 {tstart+0*hold+50p} {vdd}
+ {tstart+1*hold} {vdd} {tstart+1*hold+50p} 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+15*hold} 0 {tstart+15*hold+50p} {vdd}
+ {tstart+16*hold} {vdd} {tstart+16*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+30*hold} 0 {tstart+30*hold+50p} {vdd}
+ {tstart+31*hold} {vdd} {tstart+31*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+45*hold} 0 {tstart+45*hold+50p} {vdd}
+ {tstart+46*hold} {vdd} {tstart+46*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+60*hold} 0 {tstart+60*hold+50p} {vdd}
+ {tstart+61*hold} {vdd} {tstart+61*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+75*hold} 0 {tstart+75*hold+50p} {vdd}
+ {tstart+76*hold} {vdd} {tstart+76*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+90*hold} 0 {tstart+90*hold+50p} {vdd}
+ {tstart+91*hold} {vdd} {tstart+91*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+105*hold} 0 {tstart+105*hold+50p} {vdd}
+ {tstart+106*hold} {vdd} {tstart+106*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw7 w7_port w7 1k
vw8 w8_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw8 w8_port w8 1k
vw9 w9_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw9 w9_port w9 1k
vw10 w10_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw10 w10_port w10 1k
vw11 w11_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw11 w11_port w11 1k
vw12 w12_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw12 w12_port w12 1k
vw13 w13_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw13 w13_port w13 1k
vw14 w14_port 0 pwl(0 0
+ {tstart+2*hold} 0 {tstart+2*hold+50p} {vdd}
+ {tstart+5*hold} {vdd} {tstart+5*hold+50p} 0
+ {tstart+8*hold} 0 {tstart+8*hold+50p} {vdd}
+ {tstart+11*hold} {vdd} {tstart+11*hold+50p} 0
+ {tstart+17*hold} 0 {tstart+17*hold+50p} {vdd}
+ {tstart+20*hold} {vdd} {tstart+20*hold+50p} 0
+ {tstart+23*hold} 0 {tstart+23*hold+50p} {vdd}
+ {tstart+26*hold} {vdd} {tstart+26*hold+50p} 0
+ {tstart+32*hold} 0 {tstart+32*hold+50p} {vdd}
+ {tstart+35*hold} {vdd} {tstart+35*hold+50p} 0
+ {tstart+38*hold} 0 {tstart+38*hold+50p} {vdd}
+ {tstart+41*hold} {vdd} {tstart+41*hold+50p} 0
+ {tstart+47*hold} 0 {tstart+47*hold+50p} {vdd}
+ {tstart+50*hold} {vdd} {tstart+50*hold+50p} 0
+ {tstart+53*hold} 0 {tstart+53*hold+50p} {vdd}
+ {tstart+56*hold} {vdd} {tstart+56*hold+50p} 0
+ {tstart+62*hold} 0 {tstart+62*hold+50p} {vdd}
+ {tstart+65*hold} {vdd} {tstart+65*hold+50p} 0
+ {tstart+68*hold} 0 {tstart+68*hold+50p} {vdd}
+ {tstart+71*hold} {vdd} {tstart+71*hold+50p} 0
+ {tstart+77*hold} 0 {tstart+77*hold+50p} {vdd}
+ {tstart+80*hold} {vdd} {tstart+80*hold+50p} 0
+ {tstart+83*hold} 0 {tstart+83*hold+50p} {vdd}
+ {tstart+86*hold} {vdd} {tstart+86*hold+50p} 0
+ {tstart+92*hold} 0 {tstart+92*hold+50p} {vdd}
+ {tstart+95*hold} {vdd} {tstart+95*hold+50p} 0
+ {tstart+98*hold} 0 {tstart+98*hold+50p} {vdd}
+ {tstart+101*hold} {vdd} {tstart+101*hold+50p} 0
+ {tstart+107*hold} 0 {tstart+107*hold+50p} {vdd}
+ {tstart+110*hold} {vdd} {tstart+110*hold+50p} 0
+ {tstart+113*hold} 0 {tstart+113*hold+50p} {vdd}
+ {tstart+116*hold} {vdd} {tstart+116*hold+50p} 0
+ )
rw14 w14_port w14 1k
vw15 w15_port 0 pwl(0 0
+ {tstart+3*hold} 0 {tstart+3*hold+50p} {vdd}
+ {tstart+4*hold} {vdd} {tstart+4*hold+50p} 0
+ {tstart+9*hold} 0 {tstart+9*hold+50p} {vdd}
+ {tstart+10*hold} {vdd} {tstart+10*hold+50p} 0
+ {tstart+18*hold} 0 {tstart+18*hold+50p} {vdd}
+ {tstart+19*hold} {vdd} {tstart+19*hold+50p} 0
+ {tstart+24*hold} 0 {tstart+24*hold+50p} {vdd}
+ {tstart+25*hold} {vdd} {tstart+25*hold+50p} 0
+ {tstart+33*hold} 0 {tstart+33*hold+50p} {vdd}
+ {tstart+34*hold} {vdd} {tstart+34*hold+50p} 0
+ {tstart+39*hold} 0 {tstart+39*hold+50p} {vdd}
+ {tstart+40*hold} {vdd} {tstart+40*hold+50p} 0
+ {tstart+48*hold} 0 {tstart+48*hold+50p} {vdd}
+ {tstart+49*hold} {vdd} {tstart+49*hold+50p} 0
+ {tstart+54*hold} 0 {tstart+54*hold+50p} {vdd}
+ {tstart+55*hold} {vdd} {tstart+55*hold+50p} 0
+ {tstart+63*hold} 0 {tstart+63*hold+50p} {vdd}
+ {tstart+64*hold} {vdd} {tstart+64*hold+50p} 0
+ {tstart+69*hold} 0 {tstart+69*hold+50p} {vdd}
+ {tstart+70*hold} {vdd} {tstart+70*hold+50p} 0
+ {tstart+78*hold} 0 {tstart+78*hold+50p} {vdd}
+ {tstart+79*hold} {vdd} {tstart+79*hold+50p} 0
+ {tstart+84*hold} 0 {tstart+84*hold+50p} {vdd}
+ {tstart+85*hold} {vdd} {tstart+85*hold+50p} 0
+ {tstart+93*hold} 0 {tstart+93*hold+50p} {vdd}
+ {tstart+94*hold} {vdd} {tstart+94*hold+50p} 0
+ {tstart+99*hold} 0 {tstart+99*hold+50p} {vdd}
+ {tstart+100*hold} {vdd} {tstart+100*hold+50p} 0
+ {tstart+108*hold} 0 {tstart+108*hold+50p} {vdd}
+ {tstart+109*hold} {vdd} {tstart+109*hold+50p} 0
+ {tstart+114*hold} 0 {tstart+114*hold+50p} {vdd}
+ {tstart+115*hold} {vdd} {tstart+115*hold+50p} 0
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
let tend = tstartc + nstep*holdc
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
    let tlaunch = tstartc + (s - 1)*holdc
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
.endc
.end
