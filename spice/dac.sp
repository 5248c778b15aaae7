* Threshold DAC, 5-bit, on a 62-segment res_high_po ladder centred on cmref

* ladder segment
.subckt dac_segment a b vss
* 3/2.28 um, 382 ohm: LSB = 2 x 18.5 uA x 382 ohm = 14.1 mV, and 3 um keeps the head share small.
* The copies lose about 1% of current for every 40 mV that cmref falls, so we keep 1% above 14 mV.
xr a b vss sky130_fd_pr__res_high_po w=3 l=2.28
.ends dac_segment

* code bit complement
.subckt dac_inverter a y vdd vss
* small: y carries the switch gates of its bit (0.2 pF for c0, 16 fF for c4), but the code is static
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point
.ends dac_inverter

* two transmission gates, out follows in0 while sel is low
.subckt dac_select in0 in1 out sel selb vdd vss
* 4/0.15 um: the vtn taps lie near 1 V, where both devices are weak. The vtp tree
* uses the same cell, so both outputs see one source impedance.
xmn0 out selb in0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 out sel in0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 out sel in1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 out selb in1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_select

* 32:1 tree, c0 at the leaves and c4 at the output, code k passes in_k
.subckt dac_tree in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17
+ in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 c0 c1 c2 c3 c4 c0b c1b c2b
+ c3b c4b out vdd vss

* level 1 on c0
xl1_0 in0 in1 l1_0 c0 c0b vdd vss dac_select
xl1_1 in2 in3 l1_1 c0 c0b vdd vss dac_select
xl1_2 in4 in5 l1_2 c0 c0b vdd vss dac_select
xl1_3 in6 in7 l1_3 c0 c0b vdd vss dac_select
xl1_4 in8 in9 l1_4 c0 c0b vdd vss dac_select
xl1_5 in10 in11 l1_5 c0 c0b vdd vss dac_select
xl1_6 in12 in13 l1_6 c0 c0b vdd vss dac_select
xl1_7 in14 in15 l1_7 c0 c0b vdd vss dac_select
xl1_8 in16 in17 l1_8 c0 c0b vdd vss dac_select
xl1_9 in18 in19 l1_9 c0 c0b vdd vss dac_select
xl1_10 in20 in21 l1_10 c0 c0b vdd vss dac_select
xl1_11 in22 in23 l1_11 c0 c0b vdd vss dac_select
xl1_12 in24 in25 l1_12 c0 c0b vdd vss dac_select
xl1_13 in26 in27 l1_13 c0 c0b vdd vss dac_select
xl1_14 in28 in29 l1_14 c0 c0b vdd vss dac_select
xl1_15 in30 in31 l1_15 c0 c0b vdd vss dac_select

* level 2 on c1
xl2_0 l1_0 l1_1 l2_0 c1 c1b vdd vss dac_select
xl2_1 l1_2 l1_3 l2_1 c1 c1b vdd vss dac_select
xl2_2 l1_4 l1_5 l2_2 c1 c1b vdd vss dac_select
xl2_3 l1_6 l1_7 l2_3 c1 c1b vdd vss dac_select
xl2_4 l1_8 l1_9 l2_4 c1 c1b vdd vss dac_select
xl2_5 l1_10 l1_11 l2_5 c1 c1b vdd vss dac_select
xl2_6 l1_12 l1_13 l2_6 c1 c1b vdd vss dac_select
xl2_7 l1_14 l1_15 l2_7 c1 c1b vdd vss dac_select

* level 3 on c2
xl3_0 l2_0 l2_1 l3_0 c2 c2b vdd vss dac_select
xl3_1 l2_2 l2_3 l3_1 c2 c2b vdd vss dac_select
xl3_2 l2_4 l2_5 l3_2 c2 c2b vdd vss dac_select
xl3_3 l2_6 l2_7 l3_3 c2 c2b vdd vss dac_select

* level 4 on c3
xl4_0 l3_0 l3_1 l4_0 c3 c3b vdd vss dac_select
xl4_1 l3_2 l3_3 l4_1 c3 c3b vdd vss dac_select

* level 5 on c4
xl5_0 l4_0 l4_1 out c4 c4b vdd vss dac_select
.ends dac_tree

.subckt dac c0 c1 c2 c3 c4 nbias cmref vtp vtn vmid vdd vss

* ladder current
xmsink sinkd nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the 20 uA reference device
xmpref prefd nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy, feeds the pmos mirror
* Both copies get a cascode whose gate is tap0, so they sit at the same drain voltage (tap0 less one Vgs).
* Left at tap0 and at the pmos gate, their L = 1 um channels would differ by about 3% in current.
xmcasink tap0 tap0 sinkd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low Vgs, leaves the copies about 0.35 V
xmcapref pgate tap0 prefd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches casink
xmpdiode pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=3 nf=1 ad=87 as=87 pd=600.6 ps=600.6 $ W/L 100 puts 18.5 uA near weak inversion, saturated from about 150 mV
xmpsource tap62 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=3 nf=1 ad=87 as=87 pd=600.6 ps=600.6 $ matches pdiode
* The mirror gate is taken below a resistor, so pdiode works near the ~0.3 V of psource rather than at
* its full Vsg. A plain diode leaves about 2% more current in the sink, and that current comes out of cmref.
xrgd pdrain pgate vss sky130_fd_pr__res_high_po w=0.5 l=48 $ about 32 kohm, 0.6 V at 18.5 uA
cwire_nbias nbias vss 30f $ wire estimate, bias line from ctle_bias

* ladder, tap 31 is cmref
xs0 tap0 tap1 vss dac_segment
xs1 tap1 tap2 vss dac_segment
xs2 tap2 tap3 vss dac_segment
xs3 tap3 tap4 vss dac_segment
xs4 tap4 tap5 vss dac_segment
xs5 tap5 tap6 vss dac_segment
xs6 tap6 tap7 vss dac_segment
xs7 tap7 tap8 vss dac_segment
xs8 tap8 tap9 vss dac_segment
xs9 tap9 tap10 vss dac_segment
xs10 tap10 tap11 vss dac_segment
xs11 tap11 tap12 vss dac_segment
xs12 tap12 tap13 vss dac_segment
xs13 tap13 tap14 vss dac_segment
xs14 tap14 tap15 vss dac_segment
xs15 tap15 tap16 vss dac_segment
xs16 tap16 tap17 vss dac_segment
xs17 tap17 tap18 vss dac_segment
xs18 tap18 tap19 vss dac_segment
xs19 tap19 tap20 vss dac_segment
xs20 tap20 tap21 vss dac_segment
xs21 tap21 tap22 vss dac_segment
xs22 tap22 tap23 vss dac_segment
xs23 tap23 tap24 vss dac_segment
xs24 tap24 tap25 vss dac_segment
xs25 tap25 tap26 vss dac_segment
xs26 tap26 tap27 vss dac_segment
xs27 tap27 tap28 vss dac_segment
xs28 tap28 tap29 vss dac_segment
xs29 tap29 tap30 vss dac_segment
xs30 tap30 cmref vss dac_segment
xs31 cmref tap32 vss dac_segment
xs32 tap32 tap33 vss dac_segment
xs33 tap33 tap34 vss dac_segment
xs34 tap34 tap35 vss dac_segment
xs35 tap35 tap36 vss dac_segment
xs36 tap36 tap37 vss dac_segment
xs37 tap37 tap38 vss dac_segment
xs38 tap38 tap39 vss dac_segment
xs39 tap39 tap40 vss dac_segment
xs40 tap40 tap41 vss dac_segment
xs41 tap41 tap42 vss dac_segment
xs42 tap42 tap43 vss dac_segment
xs43 tap43 tap44 vss dac_segment
xs44 tap44 tap45 vss dac_segment
xs45 tap45 tap46 vss dac_segment
xs46 tap46 tap47 vss dac_segment
xs47 tap47 tap48 vss dac_segment
xs48 tap48 tap49 vss dac_segment
xs49 tap49 tap50 vss dac_segment
xs50 tap50 tap51 vss dac_segment
xs51 tap51 tap52 vss dac_segment
xs52 tap52 tap53 vss dac_segment
xs53 tap53 tap54 vss dac_segment
xs54 tap54 tap55 vss dac_segment
xs55 tap55 tap56 vss dac_segment
xs56 tap56 tap57 vss dac_segment
xs57 tap57 tap58 vss dac_segment
xs58 tap58 tap59 vss dac_segment
xs59 tap59 tap60 vss dac_segment
xs60 tap60 tap61 vss dac_segment
xs61 tap61 tap62 vss dac_segment

* code complements
xinv0 c0 c0b vdd vss dac_inverter
xinv1 c1 c1b vdd vss dac_inverter
xinv2 c2 c2b vdd vss dac_inverter
xinv3 c3 c3b vdd vss dac_inverter
xinv4 c4 c4b vdd vss dac_inverter

* switch trees
xup cmref tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 c0
+ c1 c2 c3 c4 c0b c1b c2b c3b c4b vtp vdd vss dac_tree
xdn cmref tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 c0 c1 c2 c3
+ c4 c0b c1b c2b c3b c4b vtn vdd vss dac_tree

* mid tap through one always-on gate, like a tree stage
xmmidn vmid vdd cmref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as a tree switch
xmmidp vmid vss cmref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as a tree switch

* kickback decoupling and wire
xcvtp vtp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against slicer kickback
xcvtn vtn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against slicer kickback
xcvmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, four slicers on this net
cwire_vtp vtp vss 30f $ wire estimate
cwire_vtn vtn vss 30f $ wire estimate
cwire_vmid vmid vss 30f $ wire estimate
.ends dac
