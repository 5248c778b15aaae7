Jaspra threshold DAC, static transfer over all 32 codes with the real replica and slicer loads
* supplies, the DAC on its own so its current is its own
vsup vdd 0 {vdd}
vdac vdda 0 {vdd}

* reference current and common-mode replica from ctle_bias
vref refsup 0 {vdd}
iiref refsup iref 20u
vpd pd 0 0
xbias iref pd nbias cmref_bias vdd 0 ctle_bias
* 0 V source in the cmref line so the DAC's share of the replica current can be read
vcmsense cmref_bias cmref 0

* code bits: DC levels for the transfer, a full-scale step for settling, 1 kohm logic drivers
vc0 c0_source 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 610n 0 610.1n {vdd})
vc1 c1_source 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 610n 0 610.1n {vdd})
vc2 c2_source 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 610n 0 610.1n {vdd})
vc3 c3_source 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 610n 0 610.1n {vdd})
vc4 c4_source 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 610n 0 610.1n {vdd})
rc0 c0_source c0 1k
rc1 c1_source c1 1k
rc2 c2_source c2 1k
rc3 c3_source c3 1k
rc4 c4_source c4 1k

xdac c0 c1 c2 c3 c4 nbias cmref vtp vtn vmid vdda 0 dac

* the eight slicers as in rx_top, clocks held low (reset), eye nodes at the replica level
reye_p cmref_bias ep 350
reye_n cmref_bias en 350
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
let step = vector(32)
let mid = vector(32)
let headroom = vector(32)
let supply = vector(32)
let cmcurrent = vector(32)
let cmlevel = vector(32)

* one operating point a code
let k = 0
while k < 32
  let bits = k
  alter vc0 dc = vdd_value * (bits - 2 * floor(bits / 2))
  let bits = floor(bits / 2)
  alter vc1 dc = vdd_value * (bits - 2 * floor(bits / 2))
  let bits = floor(bits / 2)
  alter vc2 dc = vdd_value * (bits - 2 * floor(bits / 2))
  let bits = floor(bits / 2)
  alter vc3 dc = vdd_value * (bits - 2 * floor(bits / 2))
  let bits = floor(bits / 2)
  alter vc4 dc = vdd_value * (bits - 2 * floor(bits / 2))
  op
  let value = 1000 * (v(vtp) - v(vtn))
  set value_step = "$&value"
  let value = 1000 * (v(vmid) - v(cmref))
  set value_mid = "$&value"
  let value = 1000 * (v(vdda) - v(xdac.tap62))
  set value_headroom = "$&value"
  let value = -1e6 * i(vdac)
  set value_supply = "$&value"
  let value = 1e6 * i(vcmsense)
  set value_cmcurrent = "$&value"
  let value = v(cmref)
  set value_cmlevel = "$&value"
  destroy all
  let step[k] = $value_step
  let mid[k] = $value_mid
  let headroom[k] = $value_headroom
  let supply[k] = $value_supply
  let cmcurrent[k] = $value_cmcurrent
  let cmlevel[k] = $value_cmlevel
  let k = k + 1
end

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

* settling to 0.5 LSB after full-scale steps, 31 to 0 at 10 ns and 0 to 31 at 610 ns
let halflsb = dac_lsb_mv / 2
set halflsb = "$&halflsb"
option reltol=1e-3
tran 0.5n 1200n
let end_time = time[length(time) - 1]
if end_time < 1199e-9
  echo "dac bench: settling run ended early"
  quit 1
end
linearize v(vtp) v(vtn)
let threshold = 1000 * (v(vtp) - v(vtn))
let low_window = (time gt 590e-9) and (time lt 600e-9)
let high_window = time lt 9e-9
let settled_low = mean(threshold * low_window) / mean(low_window)
let settled_high = mean(threshold * high_window) / mean(high_window)
let down_window = (time gt 10e-9) and (time lt 600e-9)
let up_window = time gt 610e-9
let down_late = (abs(threshold - settled_low) gt $halflsb) * down_window * (time - 10e-9)
let up_late = (abs(threshold - settled_high) gt $halflsb) * up_window * (time - 610e-9)
let dac_settle_ns = 1e9 * max(vecmax(down_late), vecmax(up_late))
echo "dac_settle_ns = $&dac_settle_ns"

* power-down through ctle_bias, which pulls nbias to vss
alter vpd dc = vdd_value
op
let dac_pd_supply_na = -1e9 * i(vdac)
echo "dac_pd_supply_na = $&dac_pd_supply_na"
.endc
.end
