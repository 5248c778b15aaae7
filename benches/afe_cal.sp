Jaspra CTLE calibration mode with live data at the pads

vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* 1 GHz square wave, 800 mVppd into the matched load, around the pad common mode
vsp sp 0 pulse({vdd*5/7-0.4} {vdd*5/7+0.4} 0.2n 40p 40p 460p 1n)
vsn sn 0 pulse({vdd*5/7+0.4} {vdd*5/7-0.4} 0.2n 40p 40p 460p 1n)
rsp sp inp 50
rsn sn inn 50

* cal_en rises at 10 ns
vcal calsrc 0 pulse(0 {vdd} 10n 50p 50p 1 2)
rcal calsrc cal_en 50

xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
iiref vddc iref 20u
vpd pd 0 0
xafe inp inn ep en iref pd cal_en cmref nbias vddc 0 afe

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

.control
set num_threads=1
tran 2p 26n 0 5p
linearize
let eye = v(ep) - v(en)
let cm = (v(ep) + v(en)) / 2

* windows: live data before cal_en (6-10 ns), calibration after it has settled (18-26 ns)
let live = (time gt 6n) & (time lt 10n)
let cal = (time gt 18n) & (time lt 26n)
let leak = vecmax(eye * cal - 10 * (1 - cal)) - vecmin(eye * cal + 10 * (1 - cal))
let cm_live = mean(cm * live) / mean(live)
let cm_cal = mean(cm * cal) / mean(cal)
let cal_leak_mv = leak * 1000
let cal_cm_shift_mv = (cm_cal - cm_live) * 1000
let live_pp_mv = (vecmax(eye * live - 10 * (1 - live)) - vecmin(eye * live + 10 * (1 - live))) * 1000
echo "cal_leak_mv = $&cal_leak_mv"
echo "cal_cm_shift_mv = $&cal_cm_shift_mv"
echo "cal_live_eye_pp_mv = $&live_pp_mv"
.endc
.end
