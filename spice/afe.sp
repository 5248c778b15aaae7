* Analog front end: termination, vcm, CTLE and its bias
.subckt afe inp inn ep en iref pd cal_en cmref nbias vdd vss
xterm inp inn vcm vss term
xvcm vcm vdd vss vcm
xbias iref pd nbias cmref vdd vss ctle_bias
xctle inp inn ep en vcm cal_en nbias vdd vss ctle
.ends afe
