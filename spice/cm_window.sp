* Window comparator on the eye-node common mode
.subckt cm_window ep en pd nbias cm_ok vdd vss

* common-mode sense
* 200 kohm a side: 400 kohm across the eye nodes, and 3.5 fF of poly on each
xrsp ep cmx vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsn en cmx vss sky130_fd_pr__res_high_po w=0.35 l=200

* thresholds at 0.8 and 0.6 of vdd
* five 60 kohm strips, 6 uA; the switch opens the string in power-down
xdsw dtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 dtop thi vss sky130_fd_pr__res_high_po w=0.35 l=60
xd2 thi tlo vss sky130_fd_pr__res_high_po w=0.35 l=60
xd3 tlo d3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xd4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xd5 d4 vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* upper comparator: oa falls while cmx is below thi
* 0.5/2 tail: one eighth of the 2/1 reference, 2.5 uA
xat ta nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xa1 da cmx ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 oa thi ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 oa da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower comparator: ob falls while cmx is above tlo
xbt tb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb1 db tlo tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 ob cmx tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 db db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 ob db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* restoring inverters
* An amplifier output only falls to its tail node, about 0.5 V, so the nfets are long to stay off there.
xia_p ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia_n ia oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib_p ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib_n ib ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cm_ok = ia and ib and not pd
xn1 nok ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 nok ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 nok pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 nok ia s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xn5 s1 ib s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xn6 s2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xo_p cm_ok nok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_n cm_ok nok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cm_window
