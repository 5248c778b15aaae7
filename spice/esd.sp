* Pad clamp diodes and pad metal
.subckt esd pad vdd vss
* 26 x 2 um kit ESD diodes at a 1.2 V pad (typical): 72 fF n+ to p-well, 52 fF p+ to n-well
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=52 perim=56
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 perim=56
* pad and bump metal, wire estimate: 76 fF brings the pad to 200 fF
cpad pad vss 76f
.ends esd
