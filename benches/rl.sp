Jaspra differential return loss at the pads

vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* 100 ohm differential reference source, board coupling capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
ccp spc inp 100n
ccn snc inn 100n

* pads and front end, biased and loaded as in the lane
xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
iiref vddc iref 20u
vpd pd 0 0
vcal cal_en 0 0
xafe inp inn ep en iref pd cal_en cmref nbias vddc 0 afe

* eye-node load: eight slicers in reset with their thresholds at cmref, the window comparator and the wire estimate
xs0 ep en cmref cmref 0 q0 qb0 0 0 0 0 0 0 vddc 0 slicer
xs1 ep en cmref cmref 0 q1 qb1 0 0 0 0 0 0 vddc 0 slicer
xs2 ep en cmref cmref 0 q2 qb2 0 0 0 0 0 0 vddc 0 slicer
xs3 ep en cmref cmref 0 q3 qb3 0 0 0 0 0 0 vddc 0 slicer
xs4 ep en cmref cmref 0 q4 qb4 0 0 0 0 0 0 vddc 0 slicer
xs5 ep en cmref cmref 0 q5 qb5 0 0 0 0 0 0 vddc 0 slicer
xs6 ep en cmref cmref 0 q6 qb6 0 0 0 0 0 0 vddc 0 slicer
xs7 ep en cmref cmref 0 q7 qb7 0 0 0 0 0 0 vddc 0 slicer
xcmw ep en pd nbias cm_ok vddc 0 cm_window
cwire_ep ep 0 40f
cwire_en en 0 40f

.control
set num_threads=1
ac dec 100 10e6 1e9
let zpad = (v(inp) - v(inn)) / (-i(vsp))
let gamma = (zpad - 100) / (zpad + 100)
let rl = -db(gamma)
let worst = vecmin(rl)
* no figure unless the sweep produced finite numbers
if length(rl) > 100
  if worst > 0
    if worst < 200
      echo "return_loss_db = $&worst"
    end
  end
end
.endc
.end
