* Threshold DAC, 5-bit, on a 62-segment res_high_po ladder centred on cmref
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
xr0 tap0 tap1 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ 377 ohm, LSB = 2 x 18.5 uA x 377 ohm = 14 mV, 3 um wide to keep the head share small
xr1 tap1 tap2 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr2 tap2 tap3 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr3 tap3 tap4 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr4 tap4 tap5 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr5 tap5 tap6 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr6 tap6 tap7 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr7 tap7 tap8 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr8 tap8 tap9 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr9 tap9 tap10 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr10 tap10 tap11 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr11 tap11 tap12 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr12 tap12 tap13 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr13 tap13 tap14 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr14 tap14 tap15 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr15 tap15 tap16 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr16 tap16 tap17 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr17 tap17 tap18 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr18 tap18 tap19 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr19 tap19 tap20 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr20 tap20 tap21 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr21 tap21 tap22 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr22 tap22 tap23 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr23 tap23 tap24 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr24 tap24 tap25 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr25 tap25 tap26 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr26 tap26 tap27 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr27 tap27 tap28 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr28 tap28 tap29 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr29 tap29 tap30 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr30 tap30 cmref vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr31 cmref tap32 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr32 tap32 tap33 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr33 tap33 tap34 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr34 tap34 tap35 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr35 tap35 tap36 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr36 tap36 tap37 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr37 tap37 tap38 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr38 tap38 tap39 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr39 tap39 tap40 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr40 tap40 tap41 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr41 tap41 tap42 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr42 tap42 tap43 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr43 tap43 tap44 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr44 tap44 tap45 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr45 tap45 tap46 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr46 tap46 tap47 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr47 tap47 tap48 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr48 tap48 tap49 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr49 tap49 tap50 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr50 tap50 tap51 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr51 tap51 tap52 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr52 tap52 tap53 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr53 tap53 tap54 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr54 tap54 tap55 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr55 tap55 tap56 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr56 tap56 tap57 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr57 tap57 tap58 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr58 tap58 tap59 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr59 tap59 tap60 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr60 tap60 tap61 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment
xr61 tap61 tap62 vss sky130_fd_pr__res_high_po w=3 l=2.23 $ equal segment

* code complements
xminv0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0b carries 0.2 pF of switch gates, the code is static
xminv0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point
xminv1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0b carries 0.2 pF of switch gates, the code is static
xminv1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point
xminv2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0b carries 0.2 pF of switch gates, the code is static
xminv2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point
xminv3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0b carries 0.2 pF of switch gates, the code is static
xminv3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point
xminv4n c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0b carries 0.2 pF of switch gates, the code is static
xminv4p c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a centred trip point

* vtp tree, level 1 on c0
xmup1_0_0n up1_0 c0b cmref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_0_0p up1_0 c0 cmref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_0_1n up1_0 c0 tap32 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_0_1p up1_0 c0b tap32 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_1_0n up1_1 c0b tap33 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_1_0p up1_1 c0 tap33 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_1_1n up1_1 c0 tap34 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_1_1p up1_1 c0b tap34 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_2_0n up1_2 c0b tap35 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_2_0p up1_2 c0 tap35 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_2_1n up1_2 c0 tap36 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_2_1p up1_2 c0b tap36 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_3_0n up1_3 c0b tap37 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_3_0p up1_3 c0 tap37 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_3_1n up1_3 c0 tap38 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_3_1p up1_3 c0b tap38 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_4_0n up1_4 c0b tap39 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_4_0p up1_4 c0 tap39 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_4_1n up1_4 c0 tap40 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_4_1p up1_4 c0b tap40 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_5_0n up1_5 c0b tap41 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_5_0p up1_5 c0 tap41 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_5_1n up1_5 c0 tap42 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_5_1p up1_5 c0b tap42 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_6_0n up1_6 c0b tap43 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_6_0p up1_6 c0 tap43 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_6_1n up1_6 c0 tap44 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_6_1p up1_6 c0b tap44 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_7_0n up1_7 c0b tap45 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_7_0p up1_7 c0 tap45 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_7_1n up1_7 c0 tap46 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_7_1p up1_7 c0b tap46 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_8_0n up1_8 c0b tap47 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_8_0p up1_8 c0 tap47 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_8_1n up1_8 c0 tap48 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_8_1p up1_8 c0b tap48 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_9_0n up1_9 c0b tap49 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_9_0p up1_9 c0 tap49 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_9_1n up1_9 c0 tap50 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_9_1p up1_9 c0b tap50 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_10_0n up1_10 c0b tap51 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_10_0p up1_10 c0 tap51 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_10_1n up1_10 c0 tap52 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_10_1p up1_10 c0b tap52 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_11_0n up1_11 c0b tap53 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_11_0p up1_11 c0 tap53 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_11_1n up1_11 c0 tap54 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_11_1p up1_11 c0b tap54 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_12_0n up1_12 c0b tap55 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_12_0p up1_12 c0 tap55 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_12_1n up1_12 c0 tap56 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_12_1p up1_12 c0b tap56 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_13_0n up1_13 c0b tap57 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_13_0p up1_13 c0 tap57 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_13_1n up1_13 c0 tap58 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_13_1p up1_13 c0b tap58 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_14_0n up1_14 c0b tap59 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_14_0p up1_14 c0 tap59 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_14_1n up1_14 c0 tap60 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_14_1p up1_14 c0b tap60 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_15_0n up1_15 c0b tap61 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_15_0p up1_15 c0 tap61 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_15_1n up1_15 c0 tap62 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup1_15_1p up1_15 c0b tap62 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
* vtp tree, level 2 on c1
xmup2_0_0n up2_0 c1b up1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_0_0p up2_0 c1 up1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_0_1n up2_0 c1 up1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_0_1p up2_0 c1b up1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_1_0n up2_1 c1b up1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_1_0p up2_1 c1 up1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_1_1n up2_1 c1 up1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_1_1p up2_1 c1b up1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_2_0n up2_2 c1b up1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_2_0p up2_2 c1 up1_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_2_1n up2_2 c1 up1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_2_1p up2_2 c1b up1_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_3_0n up2_3 c1b up1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_3_0p up2_3 c1 up1_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_3_1n up2_3 c1 up1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_3_1p up2_3 c1b up1_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_4_0n up2_4 c1b up1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_4_0p up2_4 c1 up1_8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_4_1n up2_4 c1 up1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_4_1p up2_4 c1b up1_9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_5_0n up2_5 c1b up1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_5_0p up2_5 c1 up1_10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_5_1n up2_5 c1 up1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_5_1p up2_5 c1b up1_11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_6_0n up2_6 c1b up1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_6_0p up2_6 c1 up1_12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_6_1n up2_6 c1 up1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_6_1p up2_6 c1b up1_13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_7_0n up2_7 c1b up1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_7_0p up2_7 c1 up1_14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_7_1n up2_7 c1 up1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup2_7_1p up2_7 c1b up1_15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
* vtp tree, level 3 on c2
xmup3_0_0n up3_0 c2b up2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_0_0p up3_0 c2 up2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_0_1n up3_0 c2 up2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_0_1p up3_0 c2b up2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_1_0n up3_1 c2b up2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_1_0p up3_1 c2 up2_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_1_1n up3_1 c2 up2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_1_1p up3_1 c2b up2_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_2_0n up3_2 c2b up2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_2_0p up3_2 c2 up2_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_2_1n up3_2 c2 up2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_2_1p up3_2 c2b up2_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_3_0n up3_3 c2b up2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_3_0p up3_3 c2 up2_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_3_1n up3_3 c2 up2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup3_3_1p up3_3 c2b up2_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
* vtp tree, level 4 on c3
xmup4_0_0n up4_0 c3b up3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_0_0p up4_0 c3 up3_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_0_1n up4_0 c3 up3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_0_1p up4_0 c3b up3_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_1_0n up4_1 c3b up3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_1_0p up4_1 c3 up3_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_1_1n up4_1 c3 up3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup4_1_1p up4_1 c3b up3_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
* vtp tree, level 5 on c4
xmup5_0_0n vtp c4b up4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup5_0_0p vtp c4 up4_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup5_0_1n vtp c4 up4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance
xmup5_0_1p vtp c4b up4_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the vtn tree, so both outputs see one impedance

* vtn tree, level 1 on c0
xmdn1_0_0n dn1_0 c0b cmref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_0_0p dn1_0 c0 cmref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_0_1n dn1_0 c0 tap30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_0_1p dn1_0 c0b tap30 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_1_0n dn1_1 c0b tap29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_1_0p dn1_1 c0 tap29 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_1_1n dn1_1 c0 tap28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_1_1p dn1_1 c0b tap28 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_2_0n dn1_2 c0b tap27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_2_0p dn1_2 c0 tap27 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_2_1n dn1_2 c0 tap26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_2_1p dn1_2 c0b tap26 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_3_0n dn1_3 c0b tap25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_3_0p dn1_3 c0 tap25 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_3_1n dn1_3 c0 tap24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_3_1p dn1_3 c0b tap24 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_4_0n dn1_4 c0b tap23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_4_0p dn1_4 c0 tap23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_4_1n dn1_4 c0 tap22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_4_1p dn1_4 c0b tap22 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_5_0n dn1_5 c0b tap21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_5_0p dn1_5 c0 tap21 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_5_1n dn1_5 c0 tap20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_5_1p dn1_5 c0b tap20 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_6_0n dn1_6 c0b tap19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_6_0p dn1_6 c0 tap19 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_6_1n dn1_6 c0 tap18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_6_1p dn1_6 c0b tap18 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_7_0n dn1_7 c0b tap17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_7_0p dn1_7 c0 tap17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_7_1n dn1_7 c0 tap16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_7_1p dn1_7 c0b tap16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_8_0n dn1_8 c0b tap15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_8_0p dn1_8 c0 tap15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_8_1n dn1_8 c0 tap14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_8_1p dn1_8 c0b tap14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_9_0n dn1_9 c0b tap13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_9_0p dn1_9 c0 tap13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_9_1n dn1_9 c0 tap12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_9_1p dn1_9 c0b tap12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_10_0n dn1_10 c0b tap11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_10_0p dn1_10 c0 tap11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_10_1n dn1_10 c0 tap10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_10_1p dn1_10 c0b tap10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_11_0n dn1_11 c0b tap9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_11_0p dn1_11 c0 tap9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_11_1n dn1_11 c0 tap8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_11_1p dn1_11 c0b tap8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_12_0n dn1_12 c0b tap7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_12_0p dn1_12 c0 tap7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_12_1n dn1_12 c0 tap6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_12_1p dn1_12 c0b tap6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_13_0n dn1_13 c0b tap5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_13_0p dn1_13 c0 tap5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_13_1n dn1_13 c0 tap4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_13_1p dn1_13 c0b tap4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_14_0n dn1_14 c0b tap3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_14_0p dn1_14 c0 tap3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_14_1n dn1_14 c0 tap2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_14_1p dn1_14 c0b tap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_15_0n dn1_15 c0b tap1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_15_0p dn1_15 c0 tap1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_15_1n dn1_15 c0 tap0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn1_15_1p dn1_15 c0b tap0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
* vtn tree, level 2 on c1
xmdn2_0_0n dn2_0 c1b dn1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_0_0p dn2_0 c1 dn1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_0_1n dn2_0 c1 dn1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_0_1p dn2_0 c1b dn1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_1_0n dn2_1 c1b dn1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_1_0p dn2_1 c1 dn1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_1_1n dn2_1 c1 dn1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_1_1p dn2_1 c1b dn1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_2_0n dn2_2 c1b dn1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_2_0p dn2_2 c1 dn1_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_2_1n dn2_2 c1 dn1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_2_1p dn2_2 c1b dn1_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_3_0n dn2_3 c1b dn1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_3_0p dn2_3 c1 dn1_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_3_1n dn2_3 c1 dn1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_3_1p dn2_3 c1b dn1_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_4_0n dn2_4 c1b dn1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_4_0p dn2_4 c1 dn1_8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_4_1n dn2_4 c1 dn1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_4_1p dn2_4 c1b dn1_9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_5_0n dn2_5 c1b dn1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_5_0p dn2_5 c1 dn1_10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_5_1n dn2_5 c1 dn1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_5_1p dn2_5 c1b dn1_11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_6_0n dn2_6 c1b dn1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_6_0p dn2_6 c1 dn1_12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_6_1n dn2_6 c1 dn1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_6_1p dn2_6 c1b dn1_13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_7_0n dn2_7 c1b dn1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_7_0p dn2_7 c1 dn1_14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_7_1n dn2_7 c1 dn1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn2_7_1p dn2_7 c1b dn1_15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
* vtn tree, level 3 on c2
xmdn3_0_0n dn3_0 c2b dn2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_0_0p dn3_0 c2 dn2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_0_1n dn3_0 c2 dn2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_0_1p dn3_0 c2b dn2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_1_0n dn3_1 c2b dn2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_1_0p dn3_1 c2 dn2_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_1_1n dn3_1 c2 dn2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_1_1p dn3_1 c2b dn2_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_2_0n dn3_2 c2b dn2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_2_0p dn3_2 c2 dn2_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_2_1n dn3_2 c2 dn2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_2_1p dn3_2 c2b dn2_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_3_0n dn3_3 c2b dn2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_3_0p dn3_3 c2 dn2_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_3_1n dn3_3 c2 dn2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn3_3_1p dn3_3 c2b dn2_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
* vtn tree, level 4 on c3
xmdn4_0_0n dn4_0 c3b dn3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_0_0p dn4_0 c3 dn3_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_0_1n dn4_0 c3 dn3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_0_1p dn4_0 c3b dn3_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_1_0n dn4_1 c3b dn3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_1_0p dn4_1 c3 dn3_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_1_1n dn4_1 c3 dn3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn4_1_1p dn4_1 c3b dn3_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
* vtn tree, level 5 on c4
xmdn5_0_0n vtn c4b dn4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn5_0_0p vtn c4 dn4_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn5_0_1n vtn c4 dn4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V
xmdn5_0_1p vtn c4b dn4_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices are weak near 1 V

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
