Jaspra CTLE calibration mode with live data at the pads

vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* 1 GHz square wave, 800 mVppd into the matched load, around the pad common mode
vsp sp 0 pulse({vdd*2/3-0.4} {vdd*2/3+0.4} 0.2n 40p 40p 460p 1n)
vsn sn 0 pulse({vdd*2/3+0.4} {vdd*2/3-0.4} 0.2n 40p 40p 460p 1n)
rsp sp inp 50
rsn sn inn 50

* cal_en rises at 10 ns
vcal calsrc 0 pulse(0 {vdd} 10n 50p 50p 1 2)
rcal calsrc cal_en 50

xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
xterm inp inn vcm 0 term
xvcm vcm vdda 0 vcm
iiref vddc iref 20u
vpd pd 0 0
xbias iref pd nbias cmref vddc 0 ctle_bias
xctle inp inn outp outn vcm cal_en nbias vddc 0 ctle

* eight slicer inputs and the eye-node wire estimate per side
clp outp 0 80f
cln outn 0 80f
cwp outp 0 40f
cwn outn 0 40f

.control
set num_threads=1
tran 2p 26n 0 5p
linearize
let eye = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2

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
