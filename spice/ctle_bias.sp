* CTLE bias: reference diode, power-down and output common-mode replica
.subckt ctle_bias iref pd nbias cmref vdd vss

* power-down inverter
* small: drives two switch gates, static
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode
* 2/1, one finger: the DAC mirrors nbias assuming exactly this device at 20 uA
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass gate: at slow_cold the nfet alone has 0.83 V of drive against a 0.91 V threshold, so the pfet carries the current there
xpass iref pdb nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um: 20 uA with iref a few hundred mV above nbias at slow_cold
xpassp nbias pd iref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* In power-down the bench current is sunk at iref and nbias is held at vss.
* minimum size: 20 uA at a few mV
xoffi iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 x 16 um, 0.53 pF: holds nbias against the tail and DAC drains
xnbdecap nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* replica tail reference
* the CTLE reference at half scale: two rg strips in series, four of its 4/0.5 units, 40 uA
* 10 um: half the CTLE's switch for half the current
xgsw rgtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrg1 rgtop rgmid vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrg2 rgmid gen vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xgen gen gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* minimum size: holds the replica off in power-down
xgoff gen pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one-eighth CTLE half circuit
* three of the CTLE's 800 ohm load strips and a split fourth in series, so cmref has a 3 kohm source.
* The fourth is 35 ohm short of 800, which puts cmref on the eye-node common mode at typical.
xrc1 vdd rc1 vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=5.73 l=12.85
xrc4 rc3 repg vss sky130_fd_pr__res_high_po w=5.73 l=8.92
* 200 ohm: the replica gate sits 33 mV above cmref, as the CTLE pair's gates at vcm sit above the eye nodes
xrc5 repg cmref vss sky130_fd_pr__res_high_po w=5.73 l=2.49
* 10 um: one eighth of the pair
xrep cmref repg srep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 7.5 um: one eighth of the steering switch
xrsw srep pdb trep vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
* 16 units at 10 uA: one eighth of a tail, with the same short units so cmref follows their Vds
xrtail trep gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
.ends ctle_bias
