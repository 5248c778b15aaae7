Jaspra CTLE gain from the pads at the frequencies that shape the eye

* supplies: pads, front end and the slicers on separate sources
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
ac dec 50 1e6 10e9
let gain = db(v(ep) - v(en)) - db(v(inp) - v(inn))

* a failed meas keeps the value set before it, so 999 marks a failure
let g_dc = 999
let g_0p5 = 999
let g_1 = 999
let g_2 = 999
let g_3 = 999
let g_4 = 999
let g_8 = 999
meas ac g_dc find gain at=1e6
meas ac g_0p5 find gain at=0.5e9
meas ac g_1 find gain at=1e9
meas ac g_2 find gain at=2e9
meas ac g_3 find gain at=3e9
meas ac g_4 find gain at=4e9
meas ac g_8 find gain at=8e9
if g_dc < 900 & g_0p5 < 900 & g_1 < 900 & g_2 < 900 & g_3 < 900 & g_4 < 900 & g_8 < 900
  echo "ctle_gain_dc_db = $&g_dc"
  echo "ctle_gain_0p5ghz_db = $&g_0p5"
  echo "ctle_gain_1ghz_db = $&g_1"
  echo "ctle_gain_2ghz_db = $&g_2"
  echo "ctle_gain_3ghz_db = $&g_3"
  echo "ctle_gain_4ghz_db = $&g_4"
  echo "ctle_gain_8ghz_db = $&g_8"
else
  echo "ctle gain not measured"
end
.endc
.end
