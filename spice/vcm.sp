* Termination centre tap at 5/7 vdd
.subckt vcm out vdd vss
* seven equal 980 ohm strips, two above the output and five below: 1.4 kohm Thevenin, 0.26 mA
* 2.85 um is a width that the kit's layout generator draws. The length comes from a simulation of
* one strip at typical, because the model adds a 115 ohm head and 0.25 um of body to the drawn length.
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrt2 t1 out vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrb1 out b1 vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=2.85 l=7.355
xrb5 b4 vss vss sky130_fd_pr__res_high_po w=2.85 l=7.355

* decap, twelve plates of 28.7 x 28.7 um in a 6 x 2 array, 20 pF: 8 ohm at 1 GHz, corner at
* 5.7 MHz with the divider.
* The differential termination never sees this node, so the decap only sets the common-mode match.
xcd out vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=12
.ends vcm
