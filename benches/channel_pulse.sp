Channel pulse: single-UI pulse through the victim, transient and AC on the same netlist

.include $ROOT/channel/channel.sp

* 1.6 V open circuit differential behind 50 ohm per side gives 800 mV into a
* matched load. The 50% width is 500 ps with 40 ps edges.
vpulse_p src_p 0 dc 0 pulse(0 0.8 1n 40p 40p 460p 1) ac 0.5
vpulse_n src_n 0 dc 0 pulse(0 -0.8 1n 40p 40p 460p 1) ac 0.5 180
rsrc_p src_p vf_p 50
rsrc_n src_n vf_n 50

* receiving port in place of the receiver pad and termination
rrx_p vn_p 0 50
rrx_n vn_n 0 50
crx_p vn_p 0 200f
crx_n vn_n 0 200f

* quiet neighbours, terminated
raf_p af_p 0 50
raf_n af_n 0 50
ran_p an_p 0 50
ran_n an_n 0 50
can_p an_p 0 200f
can_n an_n 0 200f
rbf_p bf_p 0 50
rbf_n bf_n 0 50
cbf_p bf_p 0 200f
cbf_n bf_n 0 200f
rbn_p bn_p 0 50
rbn_n bn_n 0 50

xchannel vf_p vf_n vn_p vn_n af_p af_n an_p an_n bf_p bf_n bn_p bn_n channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pulse response
tran 1p 24n 0 1p
let source = v(src_p) - v(src_n)
let received = v(vn_p) - v(vn_n)
let peak_mv = 1e3*vecmax(received)
echo "channel_pulse_peak_mv = $&peak_mv"
wrdata channel_pulse_tran.txt source received

* Transfer function from the open-circuit source to the received differential.
* The inverse FFT needs bins at k times the step. pulse_check takes the DC bin
* from the first one, which the coupling capacitors would otherwise zero, and a
* step this fine (9.765625 MHz, a 102.4 ns period) keeps that error below 0.1 mV.
ac lin 2048 9.765625e6 20e9
let transfer = (v(vn_p) - v(vn_n))/(v(src_p) - v(src_n))
wrdata channel_pulse_ac.txt transfer
.endc
.end
