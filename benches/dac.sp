Jaspra threshold DAC, static transfer over all 32 codes with the real replica and slicer loads
* supplies, the DAC on its own so its current is its own
vsup vdd 0 {vdd}
vdac vdda 0 {vdd}

* front end, pads at rest on the termination
vref refsup 0 {vdd}
iiref refsup iref 20u
vpd pd 0 0
xesdp inp vdd 0 esd
xesdn inn vdd 0 esd
xafe inp inn ep en iref pd 0 cmref_afe nbias vdd 0 afe
* 0 V source in the cmref line so the DAC's share of the replica current can be read
vcmsense cmref_afe cmref 0

* code bits from 1 kohm logic drivers, decoded from one swept code source
vcode code 0 dc 0
bc0 c0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rc0 c0_source c0 1k
rc1 c1_source c1 1k
rc2 c2_source c2 1k
rc3 c3_source c3 1k
rc4 c4_source c4 1k

xdac c0 c1 c2 c3 c4 nbias cmref vtp vtn vmid vdda 0 dac

* the eight slicers as in rx_top, clocks held low (reset)
cwire_ep ep 0 40f
cwire_en en 0 40f
xs_u0 ep en vtp vtn 0 q_u0 qb_u0 0 0 0 0 0 0 vdd 0 slicer
xs_m0 ep en vmid vmid 0 q_m0 qb_m0 0 0 0 0 0 0 vdd 0 slicer
xs_l0 ep en vtn vtp 0 q_l0 qb_l0 0 0 0 0 0 0 vdd 0 slicer
xs_u180 ep en vtp vtn 0 q_u180 qb_u180 0 0 0 0 0 0 vdd 0 slicer
xs_m180 ep en vmid vmid 0 q_m180 qb_m180 0 0 0 0 0 0 vdd 0 slicer
xs_l180 ep en vtn vtp 0 q_l180 qb_l180 0 0 0 0 0 0 vdd 0 slicer
xs_e90 ep en vmid vmid 0 q_e90 qb_e90 0 0 0 0 0 0 vdd 0 slicer
xs_e270 ep en vmid vmid 0 q_e270 qb_e270 0 0 0 0 0 0 vdd 0 slicer

.option reltol=1e-5
.control
set num_threads=1
let vdd_value = @vsup[dc]

* all 32 codes in one sweep, each point starting from the last
dc vcode 0 31 1
if length(v(vtp)) < 32
  echo "dac bench: code sweep stopped early"
  quit 1
end
let step = 1000 * (v(vtp) - v(vtn))
let mid = 1000 * (v(vmid) - v(cmref))
let headroom = 1000 * (v(vdda) - v(xdac.tap62))
let supply = -1e6 * i(vdac)
let cmcurrent = 1e6 * i(vcmsense)
let cmlevel = v(cmref)

* per-code figures
let k = 0
while k < 32
  let value = step[k]
  if k < 10
    echo "dac_v_code_0$&k = $&value"
  else
    echo "dac_v_code_$&k = $&value"
  end
  let k = k + 1
end

* least-squares line, INL and DNL in LSB
let code = vector(32)
let xmean = mean(code)
let ymean = mean(step)
let dac_lsb_mv = mean((code - xmean) * (step - ymean)) / mean((code - xmean) * (code - xmean))
let offset = ymean - dac_lsb_mv * xmean
let dac_full_scale_mv = step[31] - step[0]
let dac_inl_lsb = vecmax(abs(step - offset - dac_lsb_mv * code)) / dac_lsb_mv
let dac_dnl_lsb = vecmax(abs((step[1,31] - step[0,30]) / dac_lsb_mv - 1))
let dac_mid_error_mv = vecmax(abs(mid))
let dac_top_headroom_mv = vecmin(headroom)
let dac_supply_ua = vecmax(supply)
let dac_cmref_ua = vecmax(abs(cmcurrent))
let dac_cmref_v = mean(cmlevel)
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_full_scale_mv = $&dac_full_scale_mv"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_mid_error_mv = $&dac_mid_error_mv"
echo "dac_top_headroom_mv = $&dac_top_headroom_mv"
echo "dac_supply_ua = $&dac_supply_ua"
echo "dac_cmref_ua = $&dac_cmref_ua"
echo "dac_cmref_v = $&dac_cmref_v"

* power-down through the front end, whose bias pulls nbias to vss
alter vpd dc = vdd_value
op
let dac_pd_supply_na = -1e9 * i(vdac)
echo "dac_pd_supply_na = $&dac_pd_supply_na"
.endc
.end
