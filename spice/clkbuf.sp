* Jaspra clock buffer, one per interpolator slice
.subckt clkbuf in out vdd vss
Xbuf1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fanout of about 3 into the output stage
Xbuf1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3:1 P:N for equal edges
Xbuf2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 125 fF load with a 50 ps rise at typical
Xbuf2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 125 fF load with a 45 ps fall at typical
.ends clkbuf
