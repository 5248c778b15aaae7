Jaspra CTLE headroom over the pad differential

* slicers on their own source, so that ctle_supply_ma holds only the CTLE, its bias and iref
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}

* Pads held at vd/2 a side about the centre tap, where the board coupling
* capacitors would keep their average. The two halves float in series on padcm,
* so the pads carry equal and opposite currents and the termination alone sets
* their common mode.
vdiff vd 0 dc 0
epad_p inp padcm vd 0 0.5
epad_n padcm inn vd 0 0.5

xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
iiref vddc iref 20u
vpd pd 0 0
vcal cal_en 0 0
xafe inp inn ep en iref pd cal_en cmref nbias vddc 0 afe

* eye-node wire estimate and the eight slicers, clocks low
cwire_ep ep 0 40f
cwire_en en 0 40f
xs0 ep en cmref cmref 0 q0 qb0 0 0 0 0 0 0 vdds 0 slicer
xs1 ep en cmref cmref 0 q1 qb1 0 0 0 0 0 0 vdds 0 slicer
xs2 ep en cmref cmref 0 q2 qb2 0 0 0 0 0 0 vdds 0 slicer
xs3 ep en cmref cmref 0 q3 qb3 0 0 0 0 0 0 vdds 0 slicer
xs4 ep en cmref cmref 0 q4 qb4 0 0 0 0 0 0 vdds 0 slicer
xs5 ep en cmref cmref 0 q5 qb5 0 0 0 0 0 0 vdds 0 slicer
xs6 ep en cmref cmref 0 q6 qb6 0 0 0 0 0 0 vdds 0 slicer
xs7 ep en cmref cmref 0 q7 qb7 0 0 0 0 0 0 vdds 0 slicer

.control
set num_threads=1
save v(inp) v(inn) v(xafe.vcm) v(ep) v(en) v(cmref) i(vddc) @r.xafe.xvcm.xrt1.rhead[i]
save @m.xafe.xctle.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xafe.xctle.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xafe.xctle.xta.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xafe.xctle.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xafe.xctle.xka.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xka.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xafe.xctle.xkb.msky130_fd_pr__nfet_01v8[vds] @m.xafe.xctle.xkb.msky130_fd_pr__nfet_01v8[vdsat]
dc vdiff -0.4 0.4 0.2

let pad = (v(inp) - v(inn)) * 1000
let m1 = (@m.xafe.xctle.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xm1.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let m2 = (@m.xafe.xctle.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xm2.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let ta = (@m.xafe.xctle.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xta.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let tb = (@m.xafe.xctle.xtb.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xtb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let ka = (@m.xafe.xctle.xka.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xka.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let kb = (@m.xafe.xctle.xkb.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xctle.xkb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let eye = (v(ep) - v(en)) * 1000
let cm = (v(ep) + v(en)) / 2
let cmerr = (v(cmref) - cm) * 1000
* The centre tap shares the afe's supply, so its divider current, read in the
* top strip's head, is taken out to leave the CTLE, its bias and iref.
let supply = (-i(vddc) - @r.xafe.xvcm.xrt1.rhead[i]) * 1000

* points 0, 2 and 4 of the sweep are -400, 0 and +400 mV at the pads
if length(pad) <> 5
  echo "ctle_dc: sweep has the wrong number of points"
  quit 1
end
foreach point 0 2 4
  let p = pad[$point]
  let v1 = m1[$point]
  let v2 = m2[$point]
  let v3 = ta[$point]
  let v4 = tb[$point]
  let v5 = ka[$point]
  let v6 = kb[$point]
  let v7 = eye[$point]
  let v8 = cm[$point]
  let v9 = cmerr[$point]
  echo "pads at $&p mV: pair $&v1 $&v2, tails $&v3 $&v4, cascodes $&v5 $&v6 (vds - vdsat, mV); eye $&v7 mV, cm $&v8 V, cmref error $&v9 mV"
end
let worst_pair = min(vecmin(m1), vecmin(m2))
let worst_tail = min(vecmin(ta), vecmin(tb))
let worst_cascode = min(vecmin(ka), vecmin(kb))
let vcm_v = v(xafe.vcm)[2]
let cm_v = cm[2]
let cmref_v = v(cmref)[2]
let l_mv = eye[4]
let gain_db = 20 * log10(eye[4] / pad[4])
let ma = supply[2]
echo "ctle_pair_margin_mv = $&worst_pair"
echo "ctle_tail_margin_mv = $&worst_tail"
echo "ctle_cascode_margin_mv = $&worst_cascode"
echo "ctle_vcm_v = $&vcm_v"
echo "ctle_out_cm_v = $&cm_v"
echo "ctle_cmref_v = $&cmref_v"
echo "ctle_outer_dc_mv = $&l_mv"
echo "ctle_large_gain_db = $&gain_db"
echo "ctle_supply_ma = $&ma"
.endc
.end
