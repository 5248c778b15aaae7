* Termination centre tap at 2/3 vdd
.subckt vcm out vdd vss
* three equal 2.1 kohm units, one on top and two below: 1.4 kohm Thevenin, 0.29 mA
xrtop vdd out vss sky130_fd_pr__res_high_po w=1 l=5.3
xrbot1 out mid vss sky130_fd_pr__res_high_po w=1 l=5.3
xrbot2 mid vss vss sky130_fd_pr__res_high_po w=1 l=5.3

* decap, 11 plates of 30 x 30 um, 20 pF: 8 ohm at 1 GHz, corner at 5.7 MHz with the divider.
* The differential termination never sees this node, so the decap only sets the common-mode match.
xcd out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends vcm
