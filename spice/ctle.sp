* Source-degenerated CTLE with calibration dummy pair
.subckt ctle inp inn outp outn vcm cal_en nbias vdd vss

* loads
* two 800 ohm strips per side: 400 ohm drops 0.54 V at 1.36 mA, 5.73 um wide for current density
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.85

* gate pole
* 214 ohm into the gates, after the termination, and plates across them: a pole near
* 4.3 GHz (3.3 GHz at slow, 5.6 GHz at fast) that takes the near-end aggressor's fast edges and
* the far-end share above 2 GHz. Less resistance with larger plates would be quieter, but it
* took the slow eye below target. The plates were 3 um before the layout; at 2.3 um they and
* the drawn gate wiring give the pole of the 3 um plates alone.
xrip inp gp vss sky130_fd_pr__res_high_po w=5.73 l=2.5
xrin inn gn vss sky130_fd_pr__res_high_po w=5.73 l=2.5
xcg1 gp gn sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcg2 gn gp sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* signal pair, drains crossed so that outp follows inp
* 80 um: gm 15.6 mS at 1.36 mA with vdsat near 0.1 V, which the headroom at slow needs
xm1 xa gp sa vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 xb gn sb vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascodes on calb
* They are off during calibration, so the pads then reach the eye nodes only through an off device.
* 60 um: with the gate at vdd the cascode's vgs sets the pair's drain, and a wider device leaves it
* higher. Wider still would load the eye nodes for a few mV more.
xka outn calb xa vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xkb outp calb xb vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* degeneration and zero
* 740 ohm: gm RS/2 near 5.5, DC gain -1.6 dB. The short tails' output resistance sits
* across RS, so it is 2% longer than the 723 ohm that sets the same gain with long tails.
xrs sa sb vss sky130_fd_pr__res_high_po w=2.85 l=5.25
* 15.8 um, which with the drawn source wiring gives the zero of the 17.3 um plate (0.61 pF)
* before the layout: near 370 MHz, so that with the output pole below the peak sits near 1 GHz
* and not at 2 to 3 GHz. That plate was 3% larger than without the gate pole, to keep h1 small
* at fast, where that pole adds post-cursor.
xcs sa sb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* output pole
* Two plates across the eye nodes, one each way round so both nodes see the same bottom
* plate. 3.7 um with the drawn eye-node wiring loads the eye nodes as the 5 um plates alone
* did before the layout, about 0.21 pF a side in differential mode. The gate pole does the cut
* above 3 GHz, so these plates can stay small and leave slow its gain at 1 to 2 GHz.
xcf1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcf2 outn outp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* dummy pair at vcm
* 80 um: a copy of the signal pair, so the eye nodes keep their common mode during calibration
xm3 outn vcm da vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm4 outp vcm db vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* tail steering
* 60 um: 25 mV drop at 1.36 mA with the full supply on the gate, kept small for the tail headroom
xsa sa calb ta vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsb sb calb tb vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xda da cal_en ta vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xdb db cal_en tb vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* small inverter: 0.3 pF of gates, switched only between modes
xcalp calb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaln calb cal_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split tails
* 128 units of 4/0.5 per side at 10 uA each: vdsat 0.14 V at ss, 125 C and low poly, where the
* current is highest. Halving L rather than adding units keeps the drain area off the sources
* and leaves the zero alone.
xta ta gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=128 mult=128
xtb tb gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=128 mult=128

* tail reference
* The reference carries (vdd - vgs)/rg through a res_high_po, so the load drop follows the poly corner
* and the supply. A copy of nbias would not: the output common mode would leave 1.15 to 1.4 V at slow and fast.
* 8 units at 85 uA: 1:16 to each tail, same L as the tails
xgen gen gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
* 12 kohm
xrg rgtop gen vss sky130_fd_pr__res_high_po w=0.69 l=24.4
* 20 um: 12 mV drop at 85 uA, under 1.5 % of the reference
xgsw rgtop det vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* minimum size: holds the tails off in power-down
xgoff gen det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down detect
* det rises when ctle_bias pulls nbias low, and turns the reference off.
* 2/1 on nbias sinks up to 20 uA against the 1.4 uA of the 0.42/8 pull-up
xdetn det nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetp det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctle
