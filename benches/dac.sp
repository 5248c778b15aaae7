Jaspra threshold DAC, static transfer over all 32 codes
* reference and common mode as the bias block would give them
vsup vdd 0 {vdd}
vdac vdda 0 {vdd}
iref vdd nbias 20u
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm cmsource 0 1.28
rcm cmsource cmref 3k

* code bits from one source, swept for the transfer and stepped for settling
vk k 0 dc 0 pwl(0 31 10n 31 10.05n 0 1010n 0 1010.05n 31)
bc0 c0 0 v = {vdd} * (floor(v(k) + 0.5) - 2 * floor((v(k) + 0.5) / 2))
bc1 c1 0 v = {vdd} * (floor((v(k) + 0.5) / 2) - 2 * floor((v(k) + 0.5) / 4))
bc2 c2 0 v = {vdd} * (floor((v(k) + 0.5) / 4) - 2 * floor((v(k) + 0.5) / 8))
bc3 c3 0 v = {vdd} * (floor((v(k) + 0.5) / 8) - 2 * floor((v(k) + 0.5) / 16))
bc4 c4 0 v = {vdd} * (floor((v(k) + 0.5) / 16) - 2 * floor((v(k) + 0.5) / 32))

xdac c0 c1 c2 c3 c4 nbias cmref vtp vtn vmid vdda 0 dac

* slicer gate stand-ins: two threshold gates on vtp and vtn, eight on vmid
xloadp vtp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xloadn vtn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xloadm vmid 0 sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32

.option reltol=1e-5
.control
set num_threads=1
dc vk 0 31 1
let code = v(k)
let step = 1000 * (v(vtp) - v(vtn))
let mid = 1000 * (v(vmid) - 1.28)
let headroom = 1000 * (v(vdda) - v(xdac.tap62))
let supply = -1e6 * i(vdac)
let cmcurrent = 1e6 * i(vcm)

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
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_full_scale_mv = $&dac_full_scale_mv"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_mid_error_mv = $&dac_mid_error_mv"
echo "dac_top_headroom_mv = $&dac_top_headroom_mv"
echo "dac_supply_ua = $&dac_supply_ua"
echo "dac_cmref_ua = $&dac_cmref_ua"

* settling to 0.5 LSB after full-scale steps, 31 to 0 at 10 ns and 0 to 31 at 1010 ns
let halflsb = dac_lsb_mv / 2
set halflsb = "$&halflsb"
option reltol=1e-3
tran 0.5n 2000n
linearize v(vtp) v(vtn)
let threshold = 1000 * (v(vtp) - v(vtn))
let low_window = (time gt 990e-9) and (time lt 1000e-9)
let high_window = time lt 9e-9
let settled_low = mean(threshold * low_window) / mean(low_window)
let settled_high = mean(threshold * high_window) / mean(high_window)
let down_window = (time gt 10e-9) and (time lt 1000e-9)
let up_window = time gt 1010e-9
let down_late = (abs(threshold - settled_low) gt $halflsb) * down_window * (time - 10e-9)
let up_late = (abs(threshold - settled_high) gt $halflsb) * up_window * (time - 1010e-9)
let dac_settle_ns = 1e9 * max(vecmax(down_late), vecmax(up_late))
echo "dac_settle_ns = $&dac_settle_ns"

* power-down leaves nbias at vss
alter iref dc = 0
op
let dac_pd_supply_na = -1e9 * i(vdac)
echo "dac_pd_supply_na = $&dac_pd_supply_na"
.endc
.end
