Jaspra threshold DAC, kickback from four slicers at 1 GHz
* reference and common mode as in the static bench
vsup vdd 0 {vdd}
vdac vdda 0 {vdd}
iref vdd nbias 20u
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm cmsource 0 1.28
rcm cmsource cmref 3k

* code 14, near two thirds of a 300 mV outer level
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0

xdac c0 c1 c2 c3 c4 nbias cmref vtp vtn vmid vdda 0 dac
* the four middle and edge slicers are not in this deck, gate stand-in on vmid
xloadm vmid 0 sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32

* clocks: 50 ohm sources with 50 ps edges, each through an inverter
* Both phases start low, so every slicer is in reset at the operating point and the first
* edges also show the step in gate charge that a lane deck sees at its start.
vck0 cks0 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vck180 cks180 0 pulse({vdd} 0 0.7n 50p 50p 450p 1n)
rck0 cks0 ckin0 50
rck180 cks180 ckin180 50
xmck0p ck0 ckin0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmck0n ck0 ckin0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmck180p ck180 ckin180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmck180n ck180 ckin180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* eye nodes: seeded PAM4 (levels +-300 and +-100 mV), 500 ps symbols, centred on 1.28 V
vinp inp 0 pwl(
+ 0n 1.330 0.48n 1.330 0.52n 1.230 0.98n 1.230 1.02n 1.430 1.48n 1.430 1.52n 1.130 1.98n 1.130
+ 2.02n 1.130 2.48n 1.130 2.52n 1.130 2.98n 1.130 3.02n 1.330 3.48n 1.330 3.52n 1.130
+ 3.98n 1.130 4.02n 1.230 4.48n 1.230 4.52n 1.130 4.98n 1.130 5.02n 1.130 5.48n 1.130
+ 5.52n 1.430 5.98n 1.430 6.02n 1.430 6.48n 1.430 6.52n 1.130 6.98n 1.130 7.02n 1.230
+ 7.48n 1.230 7.52n 1.130 7.98n 1.130 8.02n 1.430 8.48n 1.430 8.52n 1.130 8.98n 1.130
+ 9.02n 1.130 9.48n 1.130 9.52n 1.230 9.98n 1.230 10.02n 1.130 10.48n 1.130 10.52n 1.430
+ 10.98n 1.430 11.02n 1.130 11.48n 1.130 11.52n 1.230 11.98n 1.230 12.02n 1.130 12.48n 1.130
+ 12.52n 1.230 12.98n 1.230 13.02n 1.330 13.48n 1.330 13.52n 1.430 13.98n 1.430 14.02n 1.230
+ 14.48n 1.230 14.52n 1.130 14.98n 1.130 15.02n 1.330 15.48n 1.330 15.52n 1.230 15.98n 1.230
+ 16.02n 1.130 16.48n 1.130 16.52n 1.230 16.98n 1.230 17.02n 1.330 17.48n 1.330 17.52n 1.130
+ 17.98n 1.130 18.02n 1.130 18.48n 1.130 18.52n 1.130 18.98n 1.130 19.02n 1.230 19.48n 1.230
+ 19.52n 1.430 19.98n 1.430 20.02n 1.430 20.48n 1.430 20.52n 1.330 20.98n 1.330 21.02n 1.430
+ 21.48n 1.430 21.52n 1.430 21.98n 1.430 22.02n 1.330 22.48n 1.330 22.52n 1.330 22.98n 1.330
+ 23.02n 1.230 23.48n 1.230 23.52n 1.230 23.98n 1.230 24.02n 1.230 24.48n 1.230 24.52n 1.130
+ 24.98n 1.130 25.02n 1.330 25.48n 1.330 25.52n 1.430 25.98n 1.430 26.02n 1.330 26.48n 1.330
+ 26.52n 1.430 26.98n 1.430 27.02n 1.330 27.48n 1.330 27.52n 1.130 27.98n 1.130 28.02n 1.130
+ 28.48n 1.130 28.52n 1.430 28.98n 1.430 29.02n 1.230 29.48n 1.230 29.52n 1.330 29.98n 1.330
+ 30.02n 1.230 30.48n 1.230 30.52n 1.430 30.98n 1.430 31.02n 1.430 31.48n 1.430 31.52n 1.130
+ 31.98n 1.130 32.02n 1.130 32.48n 1.130 32.52n 1.330 32.98n 1.330 33.02n 1.330 33.48n 1.330
+ 33.52n 1.330 33.98n 1.330 34.02n 1.430 34.48n 1.430 34.52n 1.430 34.98n 1.430 35.02n 1.130
+ 35.48n 1.130 35.52n 1.130 35.98n 1.130 36.02n 1.330 36.48n 1.330 36.52n 1.430 36.98n 1.430
+ 37.02n 1.130 37.48n 1.130 37.52n 1.130 37.98n 1.130 38.02n 1.330 38.48n 1.330 38.52n 1.430
+ 38.98n 1.430 39.02n 1.330 39.48n 1.330 39.52n 1.430 39.98n 1.430)
vinn inn 0 pwl(
+ 0n 1.230 0.48n 1.230 0.52n 1.330 0.98n 1.330 1.02n 1.130 1.48n 1.130 1.52n 1.430 1.98n 1.430
+ 2.02n 1.430 2.48n 1.430 2.52n 1.430 2.98n 1.430 3.02n 1.230 3.48n 1.230 3.52n 1.430
+ 3.98n 1.430 4.02n 1.330 4.48n 1.330 4.52n 1.430 4.98n 1.430 5.02n 1.430 5.48n 1.430
+ 5.52n 1.130 5.98n 1.130 6.02n 1.130 6.48n 1.130 6.52n 1.430 6.98n 1.430 7.02n 1.330
+ 7.48n 1.330 7.52n 1.430 7.98n 1.430 8.02n 1.130 8.48n 1.130 8.52n 1.430 8.98n 1.430
+ 9.02n 1.430 9.48n 1.430 9.52n 1.330 9.98n 1.330 10.02n 1.430 10.48n 1.430 10.52n 1.130
+ 10.98n 1.130 11.02n 1.430 11.48n 1.430 11.52n 1.330 11.98n 1.330 12.02n 1.430 12.48n 1.430
+ 12.52n 1.330 12.98n 1.330 13.02n 1.230 13.48n 1.230 13.52n 1.130 13.98n 1.130 14.02n 1.330
+ 14.48n 1.330 14.52n 1.430 14.98n 1.430 15.02n 1.230 15.48n 1.230 15.52n 1.330 15.98n 1.330
+ 16.02n 1.430 16.48n 1.430 16.52n 1.330 16.98n 1.330 17.02n 1.230 17.48n 1.230 17.52n 1.430
+ 17.98n 1.430 18.02n 1.430 18.48n 1.430 18.52n 1.430 18.98n 1.430 19.02n 1.330 19.48n 1.330
+ 19.52n 1.130 19.98n 1.130 20.02n 1.130 20.48n 1.130 20.52n 1.230 20.98n 1.230 21.02n 1.130
+ 21.48n 1.130 21.52n 1.130 21.98n 1.130 22.02n 1.230 22.48n 1.230 22.52n 1.230 22.98n 1.230
+ 23.02n 1.330 23.48n 1.330 23.52n 1.330 23.98n 1.330 24.02n 1.330 24.48n 1.330 24.52n 1.430
+ 24.98n 1.430 25.02n 1.230 25.48n 1.230 25.52n 1.130 25.98n 1.130 26.02n 1.230 26.48n 1.230
+ 26.52n 1.130 26.98n 1.130 27.02n 1.230 27.48n 1.230 27.52n 1.430 27.98n 1.430 28.02n 1.430
+ 28.48n 1.430 28.52n 1.130 28.98n 1.130 29.02n 1.330 29.48n 1.330 29.52n 1.230 29.98n 1.230
+ 30.02n 1.330 30.48n 1.330 30.52n 1.130 30.98n 1.130 31.02n 1.130 31.48n 1.130 31.52n 1.430
+ 31.98n 1.430 32.02n 1.430 32.48n 1.430 32.52n 1.230 32.98n 1.230 33.02n 1.230 33.48n 1.230
+ 33.52n 1.230 33.98n 1.230 34.02n 1.130 34.48n 1.130 34.52n 1.130 34.98n 1.130 35.02n 1.430
+ 35.48n 1.430 35.52n 1.430 35.98n 1.430 36.02n 1.230 36.48n 1.230 36.52n 1.130 36.98n 1.130
+ 37.02n 1.430 37.48n 1.430 37.52n 1.430 37.98n 1.430 38.02n 1.230 38.48n 1.230 38.52n 1.130
+ 38.98n 1.130 39.02n 1.230 39.48n 1.230 39.52n 1.130 39.98n 1.130)

* upper and lower slicers in both clock phases, no trim
xsu0 inp inn vtp vtn ck0 qu0 qbu0 0 0 0 0 0 0 vdd 0 slicer
xsl0 inp inn vtn vtp ck0 ql0 qbl0 0 0 0 0 0 0 vdd 0 slicer
xsu180 inp inn vtp vtn ck180 qu180 qbu180 0 0 0 0 0 0 vdd 0 slicer
xsl180 inp inn vtn vtp ck180 ql180 qbl180 0 0 0 0 0 0 vdd 0 slicer
* flip-flop input stand-ins, about 13 fF
xlqu0 qu0 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlqbu0 qbu0 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlql0 ql0 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlqbl0 qbl0 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlqu180 qu180 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlqbu180 qbu180 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlql180 ql180 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xlqbl180 qbl180 0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55

.control
set num_threads=1
op
let static = 1000 * (v(vtp) - v(vtn))
set static = "$&static"
tran 20p 40n
let end_time = time[length(time) - 1]
if end_time < 39.9e-9
  echo "dac kick bench: transient ended early"
  quit 1
end
linearize v(vtp) v(vtn)
let threshold = 1000 * (v(vtp) - v(vtn))
let dac_kickback_mv = vecmax(abs(threshold - $static))
let late = time gt 20e-9
let dac_kickback_mean_mv = mean(threshold * late) / mean(late) - $static
echo "dac_kickback_mv = $&dac_kickback_mv"
echo "dac_kickback_mean_mv = $&dac_kickback_mean_mv"
echo "dac_kick_static_mv = $static"
.endc
.end
