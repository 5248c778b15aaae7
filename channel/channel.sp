* Bench channel for Jaspra: three coupled lanes on stripline, two vias and a connector

* Conductor order across the board is a_p a_n v_p v_n b_p b_n, so only a_n-v_p and
* v_n-b_p couple the victim to its neighbours. Line values are per 5 mm slice.
* The stripline has a 4.2 dielectric (6.84 ns/m), 45.5 ohm odd mode above
* the skin corner and about 51 ohm at 1 GHz, where the internal inductance adds.
* Conductor loss is about four times that of a 75 um FR4 trace, so 20 cm reaches
* 10 dB at 1 GHz and the ladder stays short enough for long transients.

* skin loss of one conductor, 5 mm
.subckt channel_skin in out
r_dc in s1 0.27          $ 54 ohm/m
r_1 s1 s2 0.6562
l_1 s1 s2 1.77n          $ corner 59 MHz
r_2 s2 s3 2.115
l_2 s2 s3 0.5673n        $ corner 593 MHz
r_3 s3 out 17.26
l_3 s3 out 0.2265n       $ corner 12.1 GHz
.ends

* dielectric loss to ground, 5 mm, tan delta 0.02 at 1 GHz
.subckt channel_dielectric node
r_1 node d1 2737
c_1 d1 0 26.47f          $ corner 2.2 GHz
r_2 node d2 31.35k
c_2 d2 0 27.23f          $ corner 186 MHz
.ends

* 5 mm of the six coupled conductors
.subckt channel_slice a_p_in a_n_in v_p_in v_n_in b_p_in b_n_in
+ a_p_out a_n_out v_p_out v_n_out b_p_out b_n_out
l_ap a_p_in a_p_x 1.728n        $ 345.6 nH/m self
l_an a_n_in a_n_x 1.728n
l_vp v_p_in v_p_x 1.728n
l_vn v_n_in v_n_x 1.728n
l_bp b_p_in b_p_x 1.728n
l_bn b_n_in b_n_x 1.728n
x_ap_skin a_p_x a_p_out channel_skin
x_an_skin a_n_x a_n_out channel_skin
x_vp_skin v_p_x v_p_out channel_skin
x_vn_skin v_n_x v_n_out channel_skin
x_bp_skin b_p_x b_p_out channel_skin
x_bn_skin b_n_x b_n_out channel_skin

* Ground capacitance is 122.9 pF/m less the 4.6 pF/m that the dielectric branches
* add at 1 GHz, and less the neighbour coupling on the four inner conductors.
c_ap a_p_out 0 591.8f
c_an a_n_out 0 550.2f
c_vp v_p_out 0 550.2f
c_vn v_n_out 0 550.2f
c_bp b_p_out 0 550.2f
c_bn b_n_out 0 591.8f
x_ap_dielectric a_p_out channel_dielectric
x_an_dielectric a_n_out channel_dielectric
x_vp_dielectric v_p_out channel_dielectric
x_vn_dielectric v_n_out channel_dielectric
x_bp_dielectric b_p_out channel_dielectric
x_bn_dielectric b_n_out channel_dielectric

* pair and neighbour coupling
k_ap_an l_ap l_an 0.1
k_an_vp l_an l_vp 0.0948
k_vp_vn l_vp l_vn 0.1
k_vn_bp l_vn l_bp 0.0948
k_bp_bn l_bp l_bn 0.1
c_ap_an a_p_out a_n_out 68.29f
c_an_vp a_n_out v_p_out 41.55f
c_vp_vn v_p_out v_n_out 68.29f
c_vn_bp v_n_out b_p_out 41.55f
c_bp_bn b_p_out b_n_out 68.29f

* Zero couplings complete each set of six inductors. Without them ngspice
* prints a warning for every slice.
k_ap_vp l_ap l_vp 0
k_ap_vn l_ap l_vn 0
k_ap_bp l_ap l_bp 0
k_ap_bn l_ap l_bn 0
k_an_vn l_an l_vn 0
k_an_bp l_an l_bp 0
k_an_bn l_an l_bn 0
k_vp_bp l_vp l_bp 0
k_vp_bn l_vp l_bn 0
k_vn_bn l_vn l_bn 0
.ends

* 10 cm of stripline on one card
.subckt channel_trace a_p_in a_n_in v_p_in v_n_in b_p_in b_n_in
+ a_p_out a_n_out v_p_out v_n_out b_p_out b_n_out
x1 a_p_in a_n_in v_p_in v_n_in b_p_in b_n_in a_p_1 a_n_1 v_p_1 v_n_1 b_p_1 b_n_1 channel_slice
x2 a_p_1 a_n_1 v_p_1 v_n_1 b_p_1 b_n_1 a_p_2 a_n_2 v_p_2 v_n_2 b_p_2 b_n_2 channel_slice
x3 a_p_2 a_n_2 v_p_2 v_n_2 b_p_2 b_n_2 a_p_3 a_n_3 v_p_3 v_n_3 b_p_3 b_n_3 channel_slice
x4 a_p_3 a_n_3 v_p_3 v_n_3 b_p_3 b_n_3 a_p_4 a_n_4 v_p_4 v_n_4 b_p_4 b_n_4 channel_slice
x5 a_p_4 a_n_4 v_p_4 v_n_4 b_p_4 b_n_4 a_p_5 a_n_5 v_p_5 v_n_5 b_p_5 b_n_5 channel_slice
x6 a_p_5 a_n_5 v_p_5 v_n_5 b_p_5 b_n_5 a_p_6 a_n_6 v_p_6 v_n_6 b_p_6 b_n_6 channel_slice
x7 a_p_6 a_n_6 v_p_6 v_n_6 b_p_6 b_n_6 a_p_7 a_n_7 v_p_7 v_n_7 b_p_7 b_n_7 channel_slice
x8 a_p_7 a_n_7 v_p_7 v_n_7 b_p_7 b_n_7 a_p_8 a_n_8 v_p_8 v_n_8 b_p_8 b_n_8 channel_slice
x9 a_p_8 a_n_8 v_p_8 v_n_8 b_p_8 b_n_8 a_p_9 a_n_9 v_p_9 v_n_9 b_p_9 b_n_9 channel_slice
x10 a_p_9 a_n_9 v_p_9 v_n_9 b_p_9 b_n_9 a_p_10 a_n_10 v_p_10 v_n_10 b_p_10 b_n_10 channel_slice
x11 a_p_10 a_n_10 v_p_10 v_n_10 b_p_10 b_n_10 a_p_11 a_n_11 v_p_11 v_n_11 b_p_11 b_n_11 channel_slice
x12 a_p_11 a_n_11 v_p_11 v_n_11 b_p_11 b_n_11 a_p_12 a_n_12 v_p_12 v_n_12 b_p_12 b_n_12 channel_slice
x13 a_p_12 a_n_12 v_p_12 v_n_12 b_p_12 b_n_12 a_p_13 a_n_13 v_p_13 v_n_13 b_p_13 b_n_13 channel_slice
x14 a_p_13 a_n_13 v_p_13 v_n_13 b_p_13 b_n_13 a_p_14 a_n_14 v_p_14 v_n_14 b_p_14 b_n_14 channel_slice
x15 a_p_14 a_n_14 v_p_14 v_n_14 b_p_14 b_n_14 a_p_15 a_n_15 v_p_15 v_n_15 b_p_15 b_n_15 channel_slice
x16 a_p_15 a_n_15 v_p_15 v_n_15 b_p_15 b_n_15 a_p_16 a_n_16 v_p_16 v_n_16 b_p_16 b_n_16 channel_slice
x17 a_p_16 a_n_16 v_p_16 v_n_16 b_p_16 b_n_16 a_p_17 a_n_17 v_p_17 v_n_17 b_p_17 b_n_17 channel_slice
x18 a_p_17 a_n_17 v_p_17 v_n_17 b_p_17 b_n_17 a_p_18 a_n_18 v_p_18 v_n_18 b_p_18 b_n_18 channel_slice
x19 a_p_18 a_n_18 v_p_18 v_n_18 b_p_18 b_n_18 a_p_19 a_n_19 v_p_19 v_n_19 b_p_19 b_n_19 channel_slice
x20 a_p_19 a_n_19 v_p_19 v_n_19 b_p_19 b_n_19 a_p_out a_n_out v_p_out v_n_out b_p_out b_n_out channel_slice
.ends

* Via from the surface pad to the stripline layer. Ground vias between the
* lanes leave only the pair coupling.
.subckt channel_via a_p_in a_n_in v_p_in v_n_in b_p_in b_n_in
+ a_p_out a_n_out v_p_out v_n_out b_p_out b_n_out
l_ap a_p_in a_p_out 0.6n        $ barrel
l_an a_n_in a_n_out 0.6n
l_vp v_p_in v_p_out 0.6n
l_vn v_n_in v_n_out 0.6n
l_bp b_p_in b_p_out 0.6n
l_bn b_n_in b_n_out 0.6n
c_ap_in a_p_in 0 150f      $ pad and antipad, 0.3 pF in all
c_ap_out a_p_out 0 150f
c_an_in a_n_in 0 150f
c_an_out a_n_out 0 150f
c_vp_in v_p_in 0 150f
c_vp_out v_p_out 0 150f
c_vn_in v_n_in 0 150f
c_vn_out v_n_out 0 150f
c_bp_in b_p_in 0 150f
c_bp_out b_p_out 0 150f
c_bn_in b_n_in 0 150f
c_bn_out b_n_out 0 150f
k_ap_an l_ap l_an 0.2
k_an_vp l_an l_vp 0
k_vp_vn l_vp l_vn 0.2
k_vn_bp l_vn l_bp 0
k_bp_bn l_bp l_bn 0.2
c_ap_an_in a_p_in a_n_in 15f
c_ap_an_out a_p_out a_n_out 15f
c_vp_vn_in v_p_in v_n_in 15f
c_vp_vn_out v_p_out v_n_out 15f
c_bp_bn_in b_p_in b_n_in 15f
c_bp_bn_out b_p_out b_n_out 15f
k_ap_vp l_ap l_vp 0
k_ap_vn l_ap l_vn 0
k_ap_bp l_ap l_bp 0
k_ap_bn l_ap l_bn 0
k_an_vn l_an l_vn 0
k_an_bp l_an l_bp 0
k_an_bn l_an l_bn 0
k_vp_bp l_vp l_bp 0
k_vp_bn l_vp l_bn 0
k_vn_bn l_vn l_bn 0
.ends

* connector between the two cards
.subckt channel_connector a_p_in a_n_in v_p_in v_n_in b_p_in b_n_in
+ a_p_out a_n_out v_p_out v_n_out b_p_out b_n_out
l_ap a_p_in a_p_out 1.4n        $ pin and press-fit
l_an a_n_in a_n_out 1.4n
l_vp v_p_in v_p_out 1.4n
l_vn v_n_in v_n_out 1.4n
l_bp b_p_in b_p_out 1.4n
l_bn b_n_in b_n_out 1.4n
c_ap_in a_p_in 0 250f      $ 0.5 pF in all
c_ap_out a_p_out 0 250f
c_an_in a_n_in 0 250f
c_an_out a_n_out 0 250f
c_vp_in v_p_in 0 250f
c_vp_out v_p_out 0 250f
c_vn_in v_n_in 0 250f
c_vn_out v_n_out 0 250f
c_bp_in b_p_in 0 250f
c_bp_out b_p_out 0 250f
c_bn_in b_n_in 0 250f
c_bn_out b_n_out 0 250f
k_ap_an l_ap l_an 0.3
k_an_vp l_an l_vp 0.12
k_vp_vn l_vp l_vn 0.3
k_vn_bp l_vn l_bp 0.12
k_bp_bn l_bp l_bn 0.3
c_ap_an_in a_p_in a_n_in 37.5f
c_ap_an_out a_p_out a_n_out 37.5f
c_an_vp_in a_n_in v_p_in 15f
c_an_vp_out a_n_out v_p_out 15f
c_vp_vn_in v_p_in v_n_in 37.5f
c_vp_vn_out v_p_out v_n_out 37.5f
c_vn_bp_in v_n_in b_p_in 15f
c_vn_bp_out v_n_out b_p_out 15f
c_bp_bn_in b_p_in b_n_in 37.5f
c_bp_bn_out b_p_out b_n_out 37.5f
k_ap_vp l_ap l_vp 0
k_ap_vn l_ap l_vn 0
k_ap_bp l_ap l_bp 0
k_ap_bn l_ap l_bn 0
k_an_vn l_an l_vn 0
k_an_bp l_an l_bp 0
k_an_bn l_an l_bn 0
k_vp_bp l_vp l_bp 0
k_vp_bn l_vp l_bn 0
k_vn_bn l_vn l_bn 0
.ends

.subckt channel vf_p vf_n vn_p vn_n af_p af_n an_p an_n bf_p bf_n bn_p bn_n
* pad and ESD capacitance at each transmitter
c_vf_p vf_p 0 200f
c_vf_n vf_n 0 200f
c_af_p af_p 0 200f
c_af_n af_n 0 200f
c_bn_p bn_p 0 200f
c_bn_n bn_n 0 200f

* board AC coupling at each receiver
c_vn_p vn_p v_p_near 100n
c_vn_n vn_n v_n_near 100n
c_an_p an_p a_p_near 100n
c_an_n an_n a_n_near 100n
c_bf_p bf_p b_p_far 100n
c_bf_n bf_n b_n_far 100n

* far card, connector, near card
x_via_far af_p af_n vf_p vf_n b_p_far b_n_far
+ a_p_1 a_n_1 v_p_1 v_n_1 b_p_1 b_n_1 channel_via
x_trace_far a_p_1 a_n_1 v_p_1 v_n_1 b_p_1 b_n_1
+ a_p_2 a_n_2 v_p_2 v_n_2 b_p_2 b_n_2 channel_trace
x_connector a_p_2 a_n_2 v_p_2 v_n_2 b_p_2 b_n_2
+ a_p_3 a_n_3 v_p_3 v_n_3 b_p_3 b_n_3 channel_connector
x_trace_near a_p_3 a_n_3 v_p_3 v_n_3 b_p_3 b_n_3
+ a_p_4 a_n_4 v_p_4 v_n_4 b_p_4 b_n_4 channel_trace
x_via_near a_p_4 a_n_4 v_p_4 v_n_4 b_p_4 b_n_4
+ a_p_near a_n_near v_p_near v_n_near bn_p bn_n channel_via
.ends
