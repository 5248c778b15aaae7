* Four-input StrongARM slicer with SR latch and sign-magnitude capacitive trim
.subckt slicer inp inn refp refn clk q qb t0 t1 t2 t3 t4 ts vdd vss

* clocked tail
* 7 um: strong switch, keeps the slow-corner decision under 300 ps
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input pairs, eye pair and threshold pair summing on sum_p and sum_n
* 9/0.2 um: W*L = 1.8 um2 gives about 4 mV sigma a device, at 17 fF on each eye node
Xinp sum_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xinn sum_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/0.2 um: identical to the eye pair, so the threshold gain is one
Xrefn sum_p refn tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xrefp sum_n refp tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* regeneration
* 4 um nfet: 0.6 um2 keeps its share of the offset near 5 mV
Xnxp regen_p regen_n sum_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnxn regen_n regen_p sum_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um pfet: restores the losing side, scaled with the nfets
Xpxp regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpxn regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while clk is low
* Both node pairs must return to within a few mV of vdd in 450 ps, or the last
* decision leaves a residue that acts as hysteresis. The equalizers take out
* what the reset devices leave between the two sides.
* 1.6 um: with the equalizer, hysteresis stays below 1 mV
Xrrp regen_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xrrn regen_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 1.2 um: regen equalizer
Xeqr regen_p clk regen_n vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 2.4 um: sum nodes carry the trim bank, about 40 fF each
Xrsp sum_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xrsn sum_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* 1.2 um: sum equalizer
Xeqs sum_p clk sum_n vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* regen buffers
* The regen nodes see only these two equal inverters. Driving the latch from them
* directly made their load depend on the stored state, which gave 3 to 15 mV of
* hysteresis. The switching point sits high so a decision gets through early.
* The losing side dips only to about 1.02 V, which moves its buffer output by
* less than 0.1 V at every corner.
* 1.6/0.48 um: switching point near 0.9 V
Xbpp set regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xbnp set regen_p vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
Xbpn reset regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xbnn reset regen_n vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54

* SR latch, q high after regen_p falls
* 2 um: drives 13 fF of flip-flop input and wire
Xdq q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdqb qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: source followers start the rising output before the keeper flips
Xuq vdd set q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuqb vdd reset qb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.2/0.6 um keeper: holds q and qb while clk is low, weak enough for the 2 um pull-downs
Xkpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xknq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xkpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xknqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim sign, buffered both ways
* The line drivers below sink the varactor gate current into sign_b or sign_buf,
* so both must come from equal internal inverters. With ts taken straight from
* the port the two signs differed by 10%.
* 1 um: low impedance for the line drivers
Xsgp sign_b ts vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsgn sign_b ts vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbp sign_buf sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbn sign_buf sign_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim lines, active low
* trim_pK is low when tK and ts are high, trim_nK when tK is high and ts low.
* The line of the unselected sign is held high only through its nfet. It sits
* near 1.7 V at the clock edge, which keeps its varactors off while the
* decision forms.
* 0.84 um pull-up, 1.68 um pull-down: the pull-down carries the varactor gate current
Xlpp0 trim_p0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlpn0 trim_p0 t0 sign_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlnp0 trim_n0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn0 trim_n0 t0 sign_buf vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlpp1 trim_p1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlpn1 trim_p1 t1 sign_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlnp1 trim_n1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn1 trim_n1 t1 sign_buf vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlpp2 trim_p2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlpn2 trim_p2 t2 sign_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlnp2 trim_n2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn2 trim_n2 t2 sign_buf vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlpp3 trim_p3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlpn3 trim_p3 t3 sign_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlnp3 trim_n3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn3 trim_n3 t3 sign_buf vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlpp4 trim_p4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlpn4 trim_p4 t4 sign_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlnp4 trim_n4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn4 trim_n4 t4 sign_buf vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* trim varactors on the sum nodes
* Each is a pfet with source and drain on a sum node and its gate on a trim line,
* about 1.5 fF/um more when the line is low. The decision forms within some
* 30 ps of the clock edge, so a capacitor behind a series switch hardly counts
* and the varactor channel itself has to be the trim capacitance. One LSB is
* about 0.3 fF, below the smallest device, so bits 0 and 1 switch a pair: the
* wider one onto the selected side and a 0.84 um one onto the other. A third
* device on each side, gated by tK itself, is on while the bit is off and holds
* the common-mode load constant. Without it the pairs shrank the offset set by
* the other bits by up to 10% at high codes and the worst step was 6 mV.
* bit 0: 1.075 against 0.84 um
Xvpa0 sum_p trim_p0 sum_p vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.15 ad=0.3118 as=0.3118 pd=2.73 ps=2.73
Xvpb0 sum_n trim_p0 sum_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvna0 sum_n trim_n0 sum_n vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.15 ad=0.3118 as=0.3118 pd=2.73 ps=2.73
Xvnb0 sum_p trim_n0 sum_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.96 um: mean of the pair
Xvcp0 sum_p t0 sum_p vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xvcn0 sum_n t0 sum_n vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* bit 1: 1.335 against 0.84 um
Xvpa1 sum_p trim_p1 sum_p vdd sky130_fd_pr__pfet_01v8 w=1.335 l=0.15 ad=0.3872 as=0.3872 pd=3.25 ps=3.25
Xvpb1 sum_n trim_p1 sum_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvna1 sum_n trim_n1 sum_n vdd sky130_fd_pr__pfet_01v8 w=1.335 l=0.15 ad=0.3872 as=0.3872 pd=3.25 ps=3.25
Xvnb1 sum_p trim_n1 sum_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.09 um: mean of the pair
Xvcp1 sum_p t1 sum_p vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
Xvcn1 sum_n t1 sum_n vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
* bit 2: 0.94/0.15 um, about 1.4 fF
Xvpa2 sum_p trim_p2 sum_p vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
Xvna2 sum_n trim_n2 sum_n vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
* bit 3: 1.08/0.3 um, about twice bit 2 with less junction than a wide device
Xvpa3 sum_p trim_p3 sum_p vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.3 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
Xvna3 sum_n trim_n3 sum_n vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.3 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
* bit 4: 2.26/0.3 um
Xvpa4 sum_p trim_p4 sum_p vdd sky130_fd_pr__pfet_01v8 w=2.26 l=0.3 ad=0.6554 as=0.6554 pd=5.1 ps=5.1
Xvna4 sum_n trim_n4 sum_n vdd sky130_fd_pr__pfet_01v8 w=2.26 l=0.3 ad=0.6554 as=0.6554 pd=5.1 ps=5.1

.ends slicer
