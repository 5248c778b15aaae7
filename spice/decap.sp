* Supply decoupling for rx_top, MOS capacitance with a damped bank against the package resonance

* damped unit, 40 of them in parallel
.subckt decap_unit vdd vss
* 5.73/1 um, 129 ohm at typical: 40 in parallel give 3.2 ohm, near 0.64 sqrt(L / C) for 1 nH and 40 pF
xr vdd gate vss sky130_fd_pr__res_high_po w=5.73 l=1
* 8 x 20/4 um, 5 pF: L = 4 um keeps the channel time constant near 30 ps
xm vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
.ends decap_unit

.subckt decap vdd vss

* undamped bank, 40 pF
* It carries the edges of the clock buffers, slicers and demultiplexers. Alone with the
* package it would ring near 800 MHz, and the damped bank, five times larger, takes that out.
xfast vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=64 mult=64

* damped bank, 200 pF behind 3.2 ohm
xu0 vdd vss decap_unit
xu1 vdd vss decap_unit
xu2 vdd vss decap_unit
xu3 vdd vss decap_unit
xu4 vdd vss decap_unit
xu5 vdd vss decap_unit
xu6 vdd vss decap_unit
xu7 vdd vss decap_unit
xu8 vdd vss decap_unit
xu9 vdd vss decap_unit
xu10 vdd vss decap_unit
xu11 vdd vss decap_unit
xu12 vdd vss decap_unit
xu13 vdd vss decap_unit
xu14 vdd vss decap_unit
xu15 vdd vss decap_unit
xu16 vdd vss decap_unit
xu17 vdd vss decap_unit
xu18 vdd vss decap_unit
xu19 vdd vss decap_unit
xu20 vdd vss decap_unit
xu21 vdd vss decap_unit
xu22 vdd vss decap_unit
xu23 vdd vss decap_unit
xu24 vdd vss decap_unit
xu25 vdd vss decap_unit
xu26 vdd vss decap_unit
xu27 vdd vss decap_unit
xu28 vdd vss decap_unit
xu29 vdd vss decap_unit
xu30 vdd vss decap_unit
xu31 vdd vss decap_unit
xu32 vdd vss decap_unit
xu33 vdd vss decap_unit
xu34 vdd vss decap_unit
xu35 vdd vss decap_unit
xu36 vdd vss decap_unit
xu37 vdd vss decap_unit
xu38 vdd vss decap_unit
xu39 vdd vss decap_unit
.ends decap
