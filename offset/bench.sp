Jaspra offset bench: CTLE pairs, DAC and the eight slicers under mismatch

* KLU solves this deck about a fifth faster than the default solver, with the same results
.options klu

vsup vpwr 0 {vdd}
vload vload 0 {vdd}

* pads at zero differential: bench transmitter at its own common mode through 50 ohm and the coupling capacitors
vtx txcm 0 {vdd/2}
rtxp txcm txp 50
rtxn txcm txn 50
ccp txp inp 100n
ccn txn inn 100n
xesdp inp vpwr 0 esd
xesdn inn vpwr 0 esd

* front end
iiref vpwr iref 20u
vpd pd 0 0
vcal calsrc 0 0
rcal calsrc cal_en 50
xafe inp inn ep en iref pd cal_en cmref nbias vpwr 0 afe
cwire_ep ep 0 40f
cwire_en en 0 40f

* common-mode window comparator, its sense resistors only
* The comparator draws no DC current from the eye nodes and sees them only
* through 200 kohm a side, so its 25 MOSFETs are left out and its input gates
* are a capacitor on cmx. The eye nodes keep the same resistors as in rx_top.
xrcmp ep cmx 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrcmn en cmx 0 sky130_fd_pr__res_high_po w=0.35 l=200
* two 4/0.5 um input gates
ccmx cmx 0 30f

* eye probe
* A bench source steers a small differential current into the eye nodes
* through 20 kohm a side, which loads the 400 ohm CTLE loads by 2 %. Each side
* is centred on its eye node's own level at the operating point, so it carries
* no current at the centre. The program rewrites the waveform between the
* segments of one continuous transient.
vprobep probep 0 pwl(0 0 1 0)
vproben proben 0 pwl(0 0 1 0)
rprobep probep ep 20k
rproben proben en 20k

* thresholds at dac code 0
xdac cmref vtp vtn vmid vpwr 0 dac_at_zero

* clocks, 1 GHz, 50 ps edges, 50 ohm, at 0, 250, 500 and 750 ps as in the lane
vck0 cks0 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vck90 cks90 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
vck180 cks180 0 pulse(0 {vdd} 0.7n 50p 50p 450p 1n)
vck270 cks270 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
rck0 cks0 ck0b 50
rck90 cks90 ck90b 50
rck180 cks180 ck180b 50
rck270 cks270 ck270b 50
cwire_ck0b ck0b 0 50f
cwire_ck90b ck90b 0 50f
cwire_ck180b ck180b 0 50f
cwire_ck270b ck270b 0 50f

* trims, slicer N bit B on tN_B, sign on tN_5
vt0_0 t0_0 0 0
vt0_1 t0_1 0 0
vt0_2 t0_2 0 0
vt0_3 t0_3 0 0
vt0_4 t0_4 0 0
vt0_5 t0_5 0 0
vt1_0 t1_0 0 0
vt1_1 t1_1 0 0
vt1_2 t1_2 0 0
vt1_3 t1_3 0 0
vt1_4 t1_4 0 0
vt1_5 t1_5 0 0
vt2_0 t2_0 0 0
vt2_1 t2_1 0 0
vt2_2 t2_2 0 0
vt2_3 t2_3 0 0
vt2_4 t2_4 0 0
vt2_5 t2_5 0 0
vt3_0 t3_0 0 0
vt3_1 t3_1 0 0
vt3_2 t3_2 0 0
vt3_3 t3_3 0 0
vt3_4 t3_4 0 0
vt3_5 t3_5 0 0
vt4_0 t4_0 0 0
vt4_1 t4_1 0 0
vt4_2 t4_2 0 0
vt4_3 t4_3 0 0
vt4_4 t4_4 0 0
vt4_5 t4_5 0 0
vt5_0 t5_0 0 0
vt5_1 t5_1 0 0
vt5_2 t5_2 0 0
vt5_3 t5_3 0 0
vt5_4 t5_4 0 0
vt5_5 t5_5 0 0
vt6_0 t6_0 0 0
vt6_1 t6_1 0 0
vt6_2 t6_2 0 0
vt6_3 t6_3 0 0
vt6_4 t6_4 0 0
vt6_5 t6_5 0 0
vt7_0 t7_0 0 0
vt7_1 t7_1 0 0
vt7_2 t7_2 0 0
vt7_3 t7_3 0 0
vt7_4 t7_4 0 0
vt7_5 t7_5 0 0

* slicers as wired in rx_top
xs_u0 ep en vtp vtn ck0b q_u0 qb_u0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vpwr 0 slicer
xs_m0 ep en vmid vmid ck0b q_m0 qb_m0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 vpwr 0 slicer
xs_l0 ep en vtn vtp ck0b q_l0 qb_l0 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vpwr 0 slicer
xs_u180 ep en vtp vtn ck180b q_u180 qb_u180 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vpwr 0 slicer
xs_m180 ep en vmid vmid ck180b q_m180 qb_m180 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 vpwr 0 slicer
xs_l180 ep en vtn vtp ck180b q_l180 qb_l180 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 vpwr 0 slicer
xs_e90 ep en vmid vmid ck90b q_e90 qb_e90 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 vpwr 0 slicer
xs_e270 ep en vmid vmid ck270b q_e270 qb_e270 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 vpwr 0 slicer

* demultiplexer input stand-ins and output wire
xload_u0 q_u0 qload_u0 vload 0 load_inverter
cwire_u0 q_u0 0 10f
xload_m0 q_m0 qload_m0 vload 0 load_inverter
cwire_m0 q_m0 0 10f
xload_l0 q_l0 qload_l0 vload 0 load_inverter
cwire_l0 q_l0 0 10f
xload_u180 q_u180 qload_u180 vload 0 load_inverter
cwire_u180 q_u180 0 10f
xload_m180 q_m180 qload_m180 vload 0 load_inverter
cwire_m180 q_m180 0 10f
xload_l180 q_l180 qload_l180 vload 0 load_inverter
cwire_l180 q_l180 0 10f
xload_e90 q_e90 qload_e90 vload 0 load_inverter
cwire_e90 q_e90 0 10f
xload_e270 q_e270 qload_e270 vload 0 load_inverter
cwire_e270 q_e270 0 10f

.subckt load_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* The DAC at code 0, cut down to what the threshold inputs see: cmref through
* the five selects of each tree, the mid gate, the decoupling and the wires.
* At code 0 no select carries current, so the mismatch of the 208 tree devices
* left out cannot move a threshold, and the ladder and its mirrors only add
* their current difference to cmref, a common-mode shift of about a millivolt.
* This takes 224 of the DAC's 266 MOSFETs out of the netlist, which costs
* time with the square of its size. The unselected inputs sit at cmref here
* and at a ladder tap in the DAC, which only changes the voltage across
* switches that are off.
.subckt dac_at_zero cmref vtp vtn vmid vdd vss
xup1 cmref cmref up1 vss vdd vdd vss dac_select
xup2 up1 cmref up2 vss vdd vdd vss dac_select
xup3 up2 cmref up3 vss vdd vdd vss dac_select
xup4 up3 cmref up4 vss vdd vdd vss dac_select
xup5 up4 cmref vtp vss vdd vdd vss dac_select
xdn1 cmref cmref dn1 vss vdd vdd vss dac_select
xdn2 dn1 cmref dn2 vss vdd vdd vss dac_select
xdn3 dn2 cmref dn3 vss vdd vdd vss dac_select
xdn4 dn3 cmref dn4 vss vdd vdd vss dac_select
xdn5 dn4 cmref vtn vss vdd vdd vss dac_select
xmmidn vmid vdd cmref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmidp vmid vss cmref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvtp vtp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvtn vtn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_vtp vtp vss 30f
cwire_vtn vtn vss 30f
cwire_vmid vmid vss 30f
.ends
