* 100 ohm differential termination to the centre tap
.subckt term inp inn vcm vss
* six 300 ohm strips per side in parallel: 5.73 um wide keeps each poly head at 59 ohm
xrp1 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrp2 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrp3 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrp4 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrp5 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrp6 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02

xrn1 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrn2 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrn3 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrn4 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrn5 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
xrn6 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=4.02
.ends term
