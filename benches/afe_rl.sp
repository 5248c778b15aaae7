Jaspra differential return loss into the drawn afe

vsupply vdd 0 {vdd}

* 100 ohm differential reference source, board coupling capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
ccp spc inp 100n
ccn snc inn 100n

* pad and ESD capacitance
cpadp inp 0 200f
cpadn inn 0 200f

* front end, biased as in the lane
iiref vdd iref 20u
vpd pd 0 0
vcal cal_en 0 0
xafe inp inn ep en iref pd cal_en cmref nbias vdd 0 afe

* eye-node load: eight slicers, the window comparator and the wire
cloadp ep 0 0.2p
cloadn en 0 0.2p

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
