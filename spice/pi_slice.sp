* Jaspra phase interpolator slice

* Control latch: open while en is high, holds the inverted control otherwise.
* The held node only drives the inverter gate, and it is rewritten every period.
.subckt pi_latch d en enb qb vdd vss
Xtg_n held en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ writes a 1.5 fF node well inside the pulse
Xtg_p held enb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the high level
Xinv_p qb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xinv_n qb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
.ends pi_latch

* End-unit latches, units 0 and 15, which change input at a quadrant boundary
* A unit joins an input only while early is high, which ends 85 ps before en
* at slow_cold, and leaves it while leave is high, which ends 85 ps after en.
* A select written late in the pulse then never switches under a unit that
* mixes it, because the unit joins one period later or has already left.
.subckt pi_latch_join_a d leaveb early qb vdd vss
Xdb_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xdb_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xup_d up_s db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a high (to B) until after the selects shut
Xup_e held leaveb up_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a high (to B) until after the selects shut
Xdn_e held early dn_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a low (to A) while early is high
Xdn_d dn_s db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a low (to A) while early is high
Xinv_p qb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xinv_n qb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
.ends pi_latch_join_a

.subckt pi_latch_join_b d leave earlyb qb vdd vss
Xdb_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xdb_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xup_d up_s db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a high (to B) while early is high
Xup_e held earlyb up_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a high (to B) while early is high
Xdn_e held leave dn_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a low (to A) until after the selects shut
Xdn_d dn_s db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair writes a low (to A) until after the selects shut
Xinv_p qb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xinv_n qb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
.ends pi_latch_join_b

* Phase select: one latched bit, low passes phase_0 and high passes phase_1
* A held level near mid-rail turns on both pass gates, the selected phase never
* swings and no latch pulse follows, so the held node has clocked feedback that
* regenerates it to a rail as soon as the latch shuts. A launch that lands in the
* pulse leaves exactly such a level. The feedback is off while the latch is open.
* The PMOS pass device and the NMOS side of the feedback both switch on enl, a
* local inverter of en, because enb rises up to 100 ps before en falls at
* slow_cold. A high write carried by the NMOS pass device alone stops near 1 V,
* where the feedback hardly regenerates.
.subckt pi_select phase_0 phase_1 s en select vdd vss
Xtg_n held en s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the held node well inside the pulse
Xtg_p held enl s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carries the high write until en has fallen
Xsb_p sb held vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 10 fF of gates, must flip before the feedback returns
Xsb_n sb held vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ about 10 fF of gates, must flip before the feedback returns
Xenl_p enl en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 3 fF of pass and feedback gates
Xenl_n enl en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 3 fF of pass and feedback gates
Xkeep_p keep_p sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resolves the 5 fF held node in tens of ps
Xkoff_p held en keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper off while the latch is open
Xkoff_n held enl keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper off while the latch is open
Xkeep_n keep_n sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resolves the 5 fF held node in tens of ps
Xs_p sl sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as sb, so both pass gate drives bounce alike
Xs_n sl sb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ as sb, so both pass gate drives bounce alike
Xp0_n select sb phase_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xp0_p select sl phase_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate
Xp1_n select sl phase_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the 50 ps bench edge with little delay
Xp1_p select sb phase_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for a symmetric pass gate
.ends pi_select

* Ramp: NAND driver into 2.5 kohm, loaded by the 16 unit gates
* About 330 ps from 90 to 10% of its swing. drive is held high in power-down.
* The pull-up is kept weak on purpose. When the earlier phase falls, its ramp
* turns back up while the later ramp is still mixing, and its units start to
* pull the mix node down. With a 10 um pull-up that cost the last code of each
* quadrant half its step at slow.
.subckt pi_ramp select pdb drive ramp vdd vss
Xdrv_p1 drive select vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slow return of the earlier ramp, see above
Xdrv_p2 drive pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ power-down pull-up, off in operation
Xdrv_n1 drive select drive_s vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor
Xdrv_n2 drive_s pdb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, sets the ramp fall with the resistor
Xres drive ramp vss sky130_fd_pr__res_high_po w=0.69 l=4.2 $ 0.69 um for matching between A and B
Cwire ramp vss 5f $ wire estimate along 16 units
.ends pi_ramp

* Weighted unit: a tri-state inverter on each ramp, wb low selects B.
* The sizes are numbers, one subcircuit a scale, because ngspice reads devices
* sized by subcircuit parameters many times slower (48 s against 11 s for the
* lane's netlist). Drain and source areas follow the width (0.29 um ends).
.subckt pi_unit_100 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ P-heavy, sets the unit threshold
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as wide as the input so the input sets the current
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the input so the input sets the current
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width in the middle units
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same as the A leg
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same as the A leg
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the A leg
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the A leg
.ends pi_unit_100

* the same unit scaled, for the thermometer ends
* scale 1.00, 10 nm wider P
.subckt pi_unit_100w ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_unit_100w

* scale 1.03
.subckt pi_unit_103 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
.ends pi_unit_103

* scale 1.09
.subckt pi_unit_109 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
.ends pi_unit_109

* scale 1.20
.subckt pi_unit_120 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.63 l=0.15 ad=0.7627 as=0.7627 pd=5.84 ps=5.84
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pi_unit_120

* scale 1.33
.subckt pi_unit_133 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
.ends pi_unit_133

* scale 1.50
.subckt pi_unit_150 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends pi_unit_150

* scale 1.54
.subckt pi_unit_154 ramp_a ramp_b wb mix vdd vss
Xw_p wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw_n wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_pi a_p ramp_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34
Xa_ps mix wl a_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34
Xa_ns mix wb a_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xa_ni a_n ramp_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xb_pi b_p ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34
Xb_ps mix wb b_p vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34
Xb_ns mix wl b_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xb_ni b_n ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends pi_unit_154

.subckt pi_slice ph0 ph90 ph180 ph270 sel_a sel_b w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 pd out vdd vss

* power-down
Xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
Xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum

* latch pulse
* Both selected phases are high from the later one's rising edge to the earlier
* one's falling edge. The latches open where that window ends, when both ramps
* have fallen and neither has started to rise, in every quadrant, and close three
* gate delays later. In power-down they stay open so no held node floats.
* The overlap gate reads buffered copies of the selected phases. Wired to the
* select nodes, its stack conducted only while the other phase was high, so it
* loaded the later phase's rising edge and slowed that ramp. At a quadrant
* boundary the later phase moves to the input that carries no weight, and the
* last step of every quadrant lost 2 to 3 ps (7.0 ps at fast_hot_low).
Xsense_ap1 sense_ab select_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one small constant load on the select node
Xsense_ap2 sense_ab pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, holds the copy low in power-down
Xsense_an1 sense_ab select_a sense_as vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
Xsense_an2 sense_as pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
Xsense_aip sense_a sense_ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives about 10 fF of overlap gate
Xsense_ain sense_a sense_ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about 10 fF of overlap gate
Xsense_bp1 sense_bb select_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one small constant load on the select node
Xsense_bp2 sense_bb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, holds the copy low in power-down
Xsense_bn1 sense_bb select_b sense_bs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
Xsense_bn2 sense_bs pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
Xsense_bip sense_b sense_bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives about 10 fF of overlap gate
Xsense_bin sense_b sense_bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about 10 fF of overlap gate
Xboth_pa bothb sense_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise, it opens the latches
Xboth_pb bothb sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise, it opens the latches
Xboth_pc bothb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
* Two stacks in opposite order keep the A and B paths of the pulse alike.
Xboth_na1 bothb sense_a both_a1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three, must fall well inside the window at slow_cold
Xboth_nb1 both_a1 sense_b both_a2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three, must fall well inside the window at slow_cold
Xboth_nc1 both_a2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series three, must fall well inside the window at slow_cold
Xboth_nb2 bothb sense_b both_b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the stack above
Xboth_na2 both_b1 sense_a both_b2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the stack above
Xboth_nc2 both_b2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the stack above
Xlate1_pa late1 bothb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three stages set the pulse width
Xlate1_pb late1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xlate1_na late1 bothb late1_s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
Xlate1_nb late1_s pdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
Xlate2_p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three stages set the pulse width
Xlate2_n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three stages set the pulse width
Xlate_p late late2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp fall into the NAND closes the latches
Xlate_n late late2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharp fall into the NAND closes the latches
Xenb_pa enb bothb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes 18 latches, about 20 fF
Xenb_pb enb late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes 18 latches, about 20 fF
Xenb_na enb bothb enb_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, opens 18 latches
Xenb_nb enb_s late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, opens 18 latches
Xen_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 18 latch gates, about 15 fF; a faster edge kicks the mix node late in the quadrant
Xen_n en enb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 18 latch gates, about 15 fF
Cwire_en en vss 4f $ wire estimate along the latches
Cwire_enb enb vss 4f $ wire estimate along the latches

* windows for units 0 and 15
Xleave1_p leave1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
Xleave1_n leave1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
Xleave_p leave leave1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one latch gate and leaveb
Xleave_n leave leave1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one latch gate and leaveb
Xleaveb_p leaveb leave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one latch gate
Xleaveb_n leaveb leave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one latch gate
Xlate_i_p late_i late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one NOR input
Xlate_i_n late_i late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one NOR input
Xearly_pa early_s enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, rises with en into two latches
Xearly_pb early late_i early_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, rises with en into two latches
Xearly_na early enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shuts the window as late_i rises
Xearly_nb early late_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shuts the window as late_i rises
Xearlyb_p earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one latch gate, minimum
Xearlyb_n earlyb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one latch gate, minimum

* inputs and ramps: A is ph0 or ph180, B is ph90 or ph270
xsel_a ph0 ph180 sel_a en select_a vdd vss pi_select
xsel_b ph90 ph270 sel_b en select_b vdd vss pi_select
xramp_a select_a pdb drive_a ramp_a vdd vss pi_ramp
xramp_b select_b pdb drive_b ramp_b vdd vss pi_ramp

* weighted units
* Units near either end of the thermometer are wider, to undo the compression of
* the mixer near the quadrant ends. Unit i matches unit 15-i because odd quadrants
* walk the thermometer in the opposite direction. The end units stay below the
* curve (1.5, not 1.86), because a launch that meets the latch pulse can pair
* the new weights with the old select for one period. That period lands on the
* first code past the boundary, so the first step of a quadrant must not exceed
* one step.
xl0 w0 leave earlyb wb0 vdd vss pi_latch_join_b
xu0 ramp_a ramp_b wb0 mix vdd vss pi_unit_150 $ scale 1.5
xl1 w1 en enb wb1 vdd vss pi_latch
xu1 ramp_a ramp_b wb1 mix vdd vss pi_unit_154 $ scale 1.54
xl2 w2 en enb wb2 vdd vss pi_latch
xu2 ramp_a ramp_b wb2 mix vdd vss pi_unit_133 $ scale 1.33
xl3 w3 en enb wb3 vdd vss pi_latch
xu3 ramp_a ramp_b wb3 mix vdd vss pi_unit_120 $ scale 1.20
xl4 w4 en enb wb4 vdd vss pi_latch
xu4 ramp_a ramp_b wb4 mix vdd vss pi_unit_109 $ scale 1.09
xl5 w5 en enb wb5 vdd vss pi_latch
xu5 ramp_a ramp_b wb5 mix vdd vss pi_unit_103 $ scale 1.03
xl6 w6 en enb wb6 vdd vss pi_latch
xu6 ramp_a ramp_b wb6 mix vdd vss pi_unit_100w $ scale 1.00
xl7 w7 en enb wb7 vdd vss pi_latch
xu7 ramp_a ramp_b wb7 mix vdd vss pi_unit_100 $ scale 1.00
xl8 w8 en enb wb8 vdd vss pi_latch
xu8 ramp_a ramp_b wb8 mix vdd vss pi_unit_100 $ scale 1.00
xl9 w9 en enb wb9 vdd vss pi_latch
xu9 ramp_a ramp_b wb9 mix vdd vss pi_unit_100w $ scale 1.00
xl10 w10 en enb wb10 vdd vss pi_latch
xu10 ramp_a ramp_b wb10 mix vdd vss pi_unit_103 $ scale 1.03
xl11 w11 en enb wb11 vdd vss pi_latch
xu11 ramp_a ramp_b wb11 mix vdd vss pi_unit_109 $ scale 1.09
xl12 w12 en enb wb12 vdd vss pi_latch
xu12 ramp_a ramp_b wb12 mix vdd vss pi_unit_120 $ scale 1.20
xl13 w13 en enb wb13 vdd vss pi_latch
xu13 ramp_a ramp_b wb13 mix vdd vss pi_unit_133 $ scale 1.33
xl14 w14 en enb wb14 vdd vss pi_latch
xu14 ramp_a ramp_b wb14 mix vdd vss pi_unit_154 $ scale 1.54
xl15 w15 leaveb early wb15 vdd vss pi_latch_join_a
xu15 ramp_a ramp_b wb15 mix vdd vss pi_unit_150 $ scale 1.5

* edge restore
Cwire_mix mix vss 5f $ wire estimate along 16 units
Xrs1_p mix_b mix vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ threshold raised to centre the duty cycle
Xrs1_n mix_b mix vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about a twelfth of the PMOS, see above
Xrs2_p out mix_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives the clkbuf input (about 45 fF)
Xrs2_n out mix_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the clkbuf input (about 45 fF)

.ends pi_slice
