* Jaspra phase interpolator slice
.subckt pi_slice ph0 ph90 ph180 ph270 a0 a180 b90 b270 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 pd out vdd vss

* power-down
Xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum

* phase select A: ph0 or ph180
* The controls are one-hot, so each gate's complement is the other control.
Xsel_a_ph0_n select_a a0 ph0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xsel_a_ph0_p select_a a180 ph0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate
Xsel_a_ph180_n select_a a180 ph180 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xsel_a_ph180_p select_a a0 ph180 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate

* ramp driver A, held high in power-down
Xdrv_a_p1 drive_a select_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide so the ramp rise matches the fall through the series pair
Xdrv_a_p2 drive_a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ power-down pull-up, same as the other
Xdrv_a_n1 drive_a select_a drive_a_s vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor
Xdrv_a_n2 drive_a_s pdb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor

* ramp A: 2.5 kohm into the unit gates, about 330 ps from 90 to 10% of its swing
Xramp_a_r drive_a ramp_a vss sky130_fd_pr__res_high_po w=0.69 l=4.2 $ 0.69 um for matching between A and B
Cwire_ramp_a ramp_a vss 5f $ wire estimate along 16 units

* phase select B: ph90 or ph270
* The controls are one-hot, so each gate's complement is the other control.
Xsel_b_ph90_n select_b b90 ph90 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xsel_b_ph90_p select_b b270 ph90 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate
Xsel_b_ph270_n select_b b270 ph270 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xsel_b_ph270_p select_b b90 ph270 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate

* ramp driver B, held high in power-down
Xdrv_b_p1 drive_b select_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide so the ramp rise matches the fall through the series pair
Xdrv_b_p2 drive_b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ power-down pull-up, same as the other
Xdrv_b_n1 drive_b select_b drive_b_s vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor
Xdrv_b_n2 drive_b_s pdb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor

* ramp B: 2.5 kohm into the unit gates, about 330 ps from 90 to 10% of its swing
Xramp_b_r drive_b ramp_b vss sky130_fd_pr__res_high_po w=0.69 l=4.2 $ 0.69 um for matching between A and B
Cwire_ramp_b ramp_b vss 5f $ wire estimate along 16 units

* weighted units
* Each unit drives the mix node from A when its w is low and from B when it is high.
* The units near either end of the thermometer are wider (up to 1.86x) to undo the
* compression of the mixer near the quadrant ends, and unit i matches unit 15-i because
* odd quadrants walk the thermometer in the opposite direction.

* unit 0, scale 1.86
Xu0_wb_p wb0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu0_wb_n wb0 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu0_a_pi u0_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 2.2 x scale, sets the unit threshold
Xu0_a_ps mix w0 u0_a_p vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as wide as the input so the input sets the current
Xu0_a_ns mix wb0 u0_a_n vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ as wide as the input so the input sets the current
Xu0_a_ni u0_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 0.42 x scale, minimum width in the middle units
Xu0_b_pi u0_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 2.2 x scale, sets the unit threshold
Xu0_b_ps mix wb0 u0_b_p vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as wide as the input so the input sets the current
Xu0_b_ns mix w0 u0_b_n vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ as wide as the input so the input sets the current
Xu0_b_ni u0_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 0.42 x scale, minimum width in the middle units

* unit 1, scale 1.54
Xu1_wb_p wb1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu1_wb_n wb1 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu1_a_pi u1_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.2 x scale, sets the unit threshold
Xu1_a_ps mix w1 u1_a_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ as wide as the input so the input sets the current
Xu1_a_ns mix wb1 u1_a_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the input so the input sets the current
Xu1_a_ni u1_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.42 x scale, minimum width in the middle units
Xu1_b_pi u1_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.2 x scale, sets the unit threshold
Xu1_b_ps mix wb1 u1_b_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ as wide as the input so the input sets the current
Xu1_b_ns mix w1 u1_b_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the input so the input sets the current
Xu1_b_ni u1_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.42 x scale, minimum width in the middle units

* unit 2, scale 1.33
Xu2_wb_p wb2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu2_wb_n wb2 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu2_a_pi u2_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ 2.2 x scale, sets the unit threshold
Xu2_a_ps mix w2 u2_a_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ as wide as the input so the input sets the current
Xu2_a_ns mix wb2 u2_a_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ as wide as the input so the input sets the current
Xu2_a_ni u2_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 0.42 x scale, minimum width in the middle units
Xu2_b_pi u2_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ 2.2 x scale, sets the unit threshold
Xu2_b_ps mix wb2 u2_b_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ as wide as the input so the input sets the current
Xu2_b_ns mix w2 u2_b_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ as wide as the input so the input sets the current
Xu2_b_ni u2_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 0.42 x scale, minimum width in the middle units

* unit 3, scale 1.20
Xu3_wb_p wb3 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu3_wb_n wb3 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu3_a_pi u3_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ 2.2 x scale, sets the unit threshold
Xu3_a_ps mix w3 u3_a_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ as wide as the input so the input sets the current
Xu3_a_ns mix wb3 u3_a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as wide as the input so the input sets the current
Xu3_a_ni u3_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 x scale, minimum width in the middle units
Xu3_b_pi u3_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ 2.2 x scale, sets the unit threshold
Xu3_b_ps mix wb3 u3_b_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ as wide as the input so the input sets the current
Xu3_b_ns mix w3 u3_b_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as wide as the input so the input sets the current
Xu3_b_ni u3_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 x scale, minimum width in the middle units

* unit 4, scale 1.09
Xu4_wb_p wb4 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu4_wb_n wb4 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu4_a_pi u4_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ 2.2 x scale, sets the unit threshold
Xu4_a_ps mix w4 u4_a_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ as wide as the input so the input sets the current
Xu4_a_ns mix wb4 u4_a_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ as wide as the input so the input sets the current
Xu4_a_ni u4_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 0.42 x scale, minimum width in the middle units
Xu4_b_pi u4_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ 2.2 x scale, sets the unit threshold
Xu4_b_ps mix wb4 u4_b_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ as wide as the input so the input sets the current
Xu4_b_ns mix w4 u4_b_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ as wide as the input so the input sets the current
Xu4_b_ni u4_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 0.42 x scale, minimum width in the middle units

* unit 5, scale 1.03
Xu5_wb_p wb5 w5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu5_wb_n wb5 w5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu5_a_pi u5_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ 2.2 x scale, sets the unit threshold
Xu5_a_ps mix w5 u5_a_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ as wide as the input so the input sets the current
Xu5_a_ns mix wb5 u5_a_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ as wide as the input so the input sets the current
Xu5_a_ni u5_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 0.42 x scale, minimum width in the middle units
Xu5_b_pi u5_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ 2.2 x scale, sets the unit threshold
Xu5_b_ps mix wb5 u5_b_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ as wide as the input so the input sets the current
Xu5_b_ns mix w5 u5_b_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ as wide as the input so the input sets the current
Xu5_b_ni u5_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 0.42 x scale, minimum width in the middle units

* unit 6, scale 1.00
Xu6_wb_p wb6 w6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu6_wb_n wb6 w6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu6_a_pi u6_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ 2.2 x scale, sets the unit threshold
Xu6_a_ps mix w6 u6_a_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ as wide as the input so the input sets the current
Xu6_a_ns mix wb6 u6_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu6_a_ni u6_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units
Xu6_b_pi u6_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ 2.2 x scale, sets the unit threshold
Xu6_b_ps mix wb6 u6_b_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ as wide as the input so the input sets the current
Xu6_b_ns mix w6 u6_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu6_b_ni u6_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units

* unit 7, scale 1.00
Xu7_wb_p wb7 w7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu7_wb_n wb7 w7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu7_a_pi u7_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 x scale, sets the unit threshold
Xu7_a_ps mix w7 u7_a_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as wide as the input so the input sets the current
Xu7_a_ns mix wb7 u7_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu7_a_ni u7_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units
Xu7_b_pi u7_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 x scale, sets the unit threshold
Xu7_b_ps mix wb7 u7_b_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as wide as the input so the input sets the current
Xu7_b_ns mix w7 u7_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu7_b_ni u7_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units

* unit 8, scale 1.00
Xu8_wb_p wb8 w8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu8_wb_n wb8 w8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu8_a_pi u8_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 x scale, sets the unit threshold
Xu8_a_ps mix w8 u8_a_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as wide as the input so the input sets the current
Xu8_a_ns mix wb8 u8_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu8_a_ni u8_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units
Xu8_b_pi u8_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 x scale, sets the unit threshold
Xu8_b_ps mix wb8 u8_b_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as wide as the input so the input sets the current
Xu8_b_ns mix w8 u8_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu8_b_ni u8_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units

* unit 9, scale 1.00
Xu9_wb_p wb9 w9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu9_wb_n wb9 w9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu9_a_pi u9_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ 2.2 x scale, sets the unit threshold
Xu9_a_ps mix w9 u9_a_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ as wide as the input so the input sets the current
Xu9_a_ns mix wb9 u9_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu9_a_ni u9_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units
Xu9_b_pi u9_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ 2.2 x scale, sets the unit threshold
Xu9_b_ps mix wb9 u9_b_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5 $ as wide as the input so the input sets the current
Xu9_b_ns mix w9 u9_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xu9_b_ni u9_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 x scale, minimum width in the middle units

* unit 10, scale 1.03
Xu10_wb_p wb10 w10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu10_wb_n wb10 w10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu10_a_pi u10_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ 2.2 x scale, sets the unit threshold
Xu10_a_ps mix w10 u10_a_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ as wide as the input so the input sets the current
Xu10_a_ns mix wb10 u10_a_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ as wide as the input so the input sets the current
Xu10_a_ni u10_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 0.42 x scale, minimum width in the middle units
Xu10_b_pi u10_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ 2.2 x scale, sets the unit threshold
Xu10_b_ps mix wb10 u10_b_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12 $ as wide as the input so the input sets the current
Xu10_b_ns mix w10 u10_b_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ as wide as the input so the input sets the current
Xu10_b_ni u10_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 0.42 x scale, minimum width in the middle units

* unit 11, scale 1.09
Xu11_wb_p wb11 w11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu11_wb_n wb11 w11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu11_a_pi u11_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ 2.2 x scale, sets the unit threshold
Xu11_a_ps mix w11 u11_a_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ as wide as the input so the input sets the current
Xu11_a_ns mix wb11 u11_a_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ as wide as the input so the input sets the current
Xu11_a_ni u11_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 0.42 x scale, minimum width in the middle units
Xu11_b_pi u11_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ 2.2 x scale, sets the unit threshold
Xu11_b_ps mix wb11 u11_b_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ as wide as the input so the input sets the current
Xu11_b_ns mix w11 u11_b_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ as wide as the input so the input sets the current
Xu11_b_ni u11_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 0.42 x scale, minimum width in the middle units

* unit 12, scale 1.20
Xu12_wb_p wb12 w12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu12_wb_n wb12 w12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu12_a_pi u12_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ 2.2 x scale, sets the unit threshold
Xu12_a_ps mix w12 u12_a_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ as wide as the input so the input sets the current
Xu12_a_ns mix wb12 u12_a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as wide as the input so the input sets the current
Xu12_a_ni u12_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 x scale, minimum width in the middle units
Xu12_b_pi u12_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ 2.2 x scale, sets the unit threshold
Xu12_b_ps mix wb12 u12_b_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84 $ as wide as the input so the input sets the current
Xu12_b_ns mix w12 u12_b_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as wide as the input so the input sets the current
Xu12_b_ni u12_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 x scale, minimum width in the middle units

* unit 13, scale 1.33
Xu13_wb_p wb13 w13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu13_wb_n wb13 w13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu13_a_pi u13_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ 2.2 x scale, sets the unit threshold
Xu13_a_ps mix w13 u13_a_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ as wide as the input so the input sets the current
Xu13_a_ns mix wb13 u13_a_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ as wide as the input so the input sets the current
Xu13_a_ni u13_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 0.42 x scale, minimum width in the middle units
Xu13_b_pi u13_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ 2.2 x scale, sets the unit threshold
Xu13_b_ps mix wb13 u13_b_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 $ as wide as the input so the input sets the current
Xu13_b_ns mix w13 u13_b_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ as wide as the input so the input sets the current
Xu13_b_ni u13_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 0.42 x scale, minimum width in the middle units

* unit 14, scale 1.54
Xu14_wb_p wb14 w14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu14_wb_n wb14 w14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu14_a_pi u14_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.2 x scale, sets the unit threshold
Xu14_a_ps mix w14 u14_a_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ as wide as the input so the input sets the current
Xu14_a_ns mix wb14 u14_a_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the input so the input sets the current
Xu14_a_ni u14_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.42 x scale, minimum width in the middle units
Xu14_b_pi u14_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.2 x scale, sets the unit threshold
Xu14_b_ps mix wb14 u14_b_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ as wide as the input so the input sets the current
Xu14_b_ns mix w14 u14_b_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the input so the input sets the current
Xu14_b_ni u14_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.42 x scale, minimum width in the middle units

* unit 15, scale 1.86
Xu15_wb_p wb15 w15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xu15_wb_n wb15 w15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xu15_a_pi u15_a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 2.2 x scale, sets the unit threshold
Xu15_a_ps mix w15 u15_a_p vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as wide as the input so the input sets the current
Xu15_a_ns mix wb15 u15_a_n vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ as wide as the input so the input sets the current
Xu15_a_ni u15_a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 0.42 x scale, minimum width in the middle units
Xu15_b_pi u15_b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 2.2 x scale, sets the unit threshold
Xu15_b_ps mix wb15 u15_b_p vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as wide as the input so the input sets the current
Xu15_b_ns mix w15 u15_b_n vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ as wide as the input so the input sets the current
Xu15_b_ni u15_b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 0.42 x scale, minimum width in the middle units

* edge restore
Cwire_mix mix vss 5f $ wire estimate along 16 units
Xrs1_p mix_b mix vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ threshold raised to centre the duty cycle
Xrs1_n mix_b mix vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about a quarter of the PMOS, see above
Xrs2_p out mix_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives the clkbuf input (about 45 fF)
Xrs2_n out mix_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the clkbuf input (about 45 fF)

.ends pi_slice
