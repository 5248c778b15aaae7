Jaspra threshold DAC, full-scale settling with the real replica and slicer loads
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

* code bits from 1 kohm logic drivers: 31 to 0 at 10 ns and back at 610 ns, 100 ps edges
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

.control
set num_threads=1
let vdd_value = @vsup[dc]

* settled ends from operating points at codes 0 and 31
op
let value = 1000 * (v(vtp) - v(vtn))
set settled_low = "$&value"
alter vc0 dc = vdd_value
alter vc1 dc = vdd_value
alter vc2 dc = vdd_value
alter vc3 dc = vdd_value
alter vc4 dc = vdd_value
op
let value = 1000 * (v(vtp) - v(vtn))
set settled_high = "$&value"
destroy all
let halflsb = ($settled_high - $settled_low) / 62
if halflsb < 3
  echo "dac settling bench: full scale below 186 mV, the static ends are wrong"
  quit 1
end
set halflsb = "$&halflsb"

* Full-scale steps. The step up takes about 0.86 us at slow_cold, so the run
* goes on for 1.2 us after it.
tran 0.5n 1810n
let end_time = time[length(time) - 1]
if end_time < 1809e-9
  echo "dac settling bench: run ended early"
  quit 1
end
linearize v(vtp) v(vtn)
let threshold = 1000 * (v(vtp) - v(vtn))
let down_window = (time gt 10e-9) and (time lt 610e-9)
let up_window = time gt 610e-9
let down_error = abs(threshold - $settled_low) * down_window
let up_error = abs(threshold - $settled_high) * up_window
let n = length(time)

* each step must end inside the band, or the time below means nothing
let near_down_end = (time gt 600e-9) and (time lt 610e-9)
let near_up_end = time gt 1800e-9
if vecmax(down_error * near_down_end) > $halflsb
  echo "dac settling bench: code 0 not reached by 600 ns"
  quit 1
end
if vecmax(up_error * near_up_end) > $halflsb
  echo "dac settling bench: code 31 not reached by 1810 ns"
  quit 1
end
let down_late = (down_error gt $halflsb) * (time - 10e-9)
let up_late = (up_error gt $halflsb) * (time - 610e-9)
let dac_settle_ns = 1e9 * max(vecmax(down_late), vecmax(up_late))
echo "dac_settle_ns = $&dac_settle_ns"
.endc
.end
