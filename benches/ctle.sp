Jaspra CTLE small-signal response from the pads

* supplies: pads, front end and the slicers on separate sources
* The slicers' latches can settle mid-rail in the operating point and draw a few hundred uA,
* so they are kept out of ctle_supply_ma.
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}

* 100 ohm differential source, board coupling capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
ccp spc inp 100n
ccn snc inn 100n

* front end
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
op
let cm = (v(ep) + v(en)) / 2
* The centre tap shares the afe's supply, so its divider current, read in the
* top strip's head, is taken out to leave the CTLE, its bias and iref.
let divider = @r.xafe.xvcm.xrt1.rhead[i] * 1000
let supply = -i(vddc) * 1000 - divider
let cmerr = (v(cmref) - cm) * 1000
echo "ctle_out_cm_v = $&cm"
echo "ctle_supply_ma = $&supply"
echo "cmref_error_mv = $&cmerr"

* eye-node common mode with cal_en asserted, pads at rest
let vdd_now = v(vddc)
alter vcal dc = $&vdd_now
op
let cm_cal = (v(ep) + v(en)) / 2
let shift = (cm_cal - op1.cm) * 1000
echo "ctle_cal_cm_shift_mv = $&shift"
alter vcal dc = 0

* gain from the pads to the eye nodes
ac dec 50 1e6 10e9
let gain = db(v(ep) - v(en)) - db(v(inp) - v(inn))
let peak = vecmax(gain)

* a failed meas keeps the value set before it, so 999 marks a failure
let ctle_dc_gain_db = 999
let ctle_gain_1ghz_db = 999
meas ac ctle_dc_gain_db find gain at=1e6
meas ac ctle_gain_1ghz_db find gain at=1e9
meas ac ctle_f3db_hz when gain=peak-3 fall=1
if ctle_dc_gain_db < 900 & ctle_gain_1ghz_db < 900
  let peaking = ctle_gain_1ghz_db - ctle_dc_gain_db
  echo "ctle_peak_db = $&peaking"
else
  echo "ctle_peak_db not measured"
end
.endc
.end
