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

* pads, termination and the CTLE input, biased and loaded as in the lane
xesdp inp vdda 0 esd
xesdn inn vdda 0 esd
xterm inp inn vcm 0 term
xvcm vcm vdda 0 vcm
iiref vddc iref 20u
vpd pd 0 0
vcal cal_en 0 0
xbias iref pd nbias cmref vddc 0 ctle_bias
xctle inp inn outp outn vcm cal_en nbias vddc 0 ctle

* eight slicer inputs and the eye-node wire estimate per side
clp outp 0 80f
cln outn 0 80f
cwp outp 0 40f
cwn outn 0 40f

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
