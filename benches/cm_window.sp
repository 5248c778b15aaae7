Jaspra eye-node common-mode window comparator

vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddw vddw 0 {vdd}
* pd is released at 20 ns in the transient, a warm wake-up with vcm charged
vpd pd 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* comparator alone: eye nodes driven through the CTLE's 400 ohm loads from a
* common-mode source, with a differential offset for the data case, biased from
* the front end's nbias below, where it adds only two gates
vcmx cmsrc 0 dc 1.2 pwl(0 0.9 400n 1.6)
vdiff dsrc 0 0
ecm_p cmp 0 vol = 'v(cmsrc) + v(dsrc) / 2'
ecm_n cmn 0 vol = 'v(cmsrc) - v(dsrc) / 2'
rcm_p cmp xp 401
rcm_n cmn xn 401
cwire_xp xp 0 40f
cwire_xn xn 0 40f
xwin xp xn pd nbias ok1 vddw 0 cm_window
cload1 ok1 0 5f

* the real front end: pads from the centre tap (kpad 1) or from vss (kpad 0,
* a cold start before the coupling capacitors charge)
vkpad kpad 0 1
epad_p padp 0 vol = 'v(xafe.vcm) * v(kpad)'
epad_n padn 0 vol = 'v(xafe.vcm) * v(kpad)'
rpad_p padp inp 50
rpad_n padn inn 50
xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
iiref vddc iref 20u
xafe inp inn ep en iref pd 0 cmref nbias vddc 0 afe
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
xwin2 ep en pd nbias ok2 vddc 0 cm_window
cload2 ok2 0 5f

* comparator alone on ideal sources, for its admittance at the eye nodes
vac_p ap 0 dc 1.2 ac 0.5
vac_n an 0 dc 1.2 ac -0.5
xwin3 ap an pd nbias ok3 vddw3 0 cm_window
vddw3 vddw3 0 {vdd}

.control
set num_threads=1
op
let supply = v(vddc)
let half = supply / 2
set half_v = "$&half"
set top_v = "$&supply"

* thresholds, no data and then 330 mV across the eye nodes
foreach dv 0 0.33
  alter vdiff dc = $dv
  dc vcmx 0.7 $top_v 1m
  let lo = -1
  let hi = -1
  meas dc lo when v(ok1) = $half_v rise = 1
  meas dc hi when v(ok1) = $half_v fall = 1
  if lo < 0 | hi < 0
    echo "cm_window: no threshold crossing with $dv V across the eye nodes"
    quit 1
  end
  let lo_ratio = lo / op1.supply
  let hi_ratio = hi / op1.supply
  echo "cm_window_diff_$dv: low $&lo V ($&lo_ratio vdd), high $&hi V ($&hi_ratio vdd)"
end
alter vdiff dc = 0
echo "cm_window_low_v = $&lo"
echo "cm_window_high_v = $&hi"

* working point inside the window, then power-down, then a cold start
alter vcmx dc = 1.2
op
let cm_work = (v(ep) + v(en)) / 2
let ok_work = v(ok2)
let ok_ideal = v(ok1)
let window_current_ua = -i(vddw) * 1e6
echo "cm_window_work_cm_v = $&cm_work"
set cm_work_v = "$&cm_work"
echo "cm_window_ok_work_v = $&ok_work"
echo "cm_window_current_ua = $&window_current_ua"
if ok_work < 0.9 * op1.supply | ok_ideal < 0.9 * op1.supply
  echo "cm_window: cm_ok low at the working common mode"
  quit 1
end
alter vpd dc = $top_v
op
let cm_pd = (v(ep) + v(en)) / 2
let ok_pd = v(ok2)
let ok_pd_ideal = v(ok1)
let pd_current_na = -i(vddw) * 1e9
echo "cm_window_pd_cm_v = $&cm_pd"
echo "cm_window_ok_pd_v = $&ok_pd"
echo "cm_window_ok_pd_ideal_v = $&ok_pd_ideal"
echo "cm_window_pd_current_na = $&pd_current_na"
alter vpd dc = 0
alter vkpad dc = 0
op
let cm_cold = (v(ep) + v(en)) / 2
let ok_cold = v(ok2)
echo "cm_window_cold_cm_v = $&cm_cold"
echo "cm_window_ok_cold_v = $&ok_cold"
alter vkpad dc = 1
if ok_pd > 0.1 * op1.supply | ok_pd_ideal > 0.1 * op1.supply | ok_cold > 0.1 * op1.supply
  echo "cm_window: cm_ok high in power-down or at a cold start"
  quit 1
end

* half-circuit admittance at 1 GHz: ep sees 200 kohm to the sense node and its capacitance
ac dec 3 1e6 1e9
let yhalf = -i(vac_p) / 0.5
let c_ff = imag(yhalf[length(yhalf) - 1]) / (2 * pi * 1e9) * 1e15
let r_kohm = 1e-3 / real(yhalf[0])
echo "cm_window_eye_cap_ff = $&c_ff"
echo "cm_window_half_load_kohm = $&r_kohm"

* eye-node differential while the common mode ramps through both thresholds,
* and the wake-up of the real front end
tran 0.2n 400n 0 0.2n
let dmax = vecmax(abs(v(xp) - v(xn))) * 1e6
echo "cm_window_diff_disturbance_uv = $&dmax"
let cm = (v(ep) + v(en)) / 2
let wake = -1
meas tran wake when v(ok2) = $half_v rise = 1
if wake < 20.1n
  echo "cm_window: cm_ok never rose after pd was released"
  quit 1
end
let wake_ns = (wake - 20.1e-9) * 1e9
let settled_mv = (cm[length(cm) - 1] - $cm_work_v) * 1000
echo "cm_window_wake_ns = $&wake_ns"
echo "cm_window_wake_cm_error_mv = $&settled_mv"
.endc
.end
