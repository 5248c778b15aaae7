Channel AC: victim insertion loss, NEXT and FEXT, mixed-mode at 100 ohm ports

.include $ROOT/channel/channel.sp

* Every copy of the channel sees the same ports. Transmitter ends are 50 ohm per
* side (their 200 fF is inside the channel), receiver ends are 50 ohm plus 200 fF
* per side in place of a receiver pad. One aggressor is driven in each copy.

* victim driven from its far end
vthru_p thru_sp 0 dc 0 ac 0.5
vthru_n thru_sn 0 dc 0 ac 0.5 180
rthru_vf_p thru_sp thru_vf_p 50
rthru_vf_n thru_sn thru_vf_n 50
rthru_vn_p thru_vn_p 0 50
rthru_vn_n thru_vn_n 0 50
cthru_vn_p thru_vn_p 0 200f
cthru_vn_n thru_vn_n 0 200f
rthru_af_p thru_af_p 0 50
rthru_af_n thru_af_n 0 50
rthru_an_p thru_an_p 0 50
rthru_an_n thru_an_n 0 50
cthru_an_p thru_an_p 0 200f
cthru_an_n thru_an_n 0 200f
rthru_bf_p thru_bf_p 0 50
rthru_bf_n thru_bf_n 0 50
cthru_bf_p thru_bf_p 0 200f
cthru_bf_n thru_bf_n 0 200f
rthru_bn_p thru_bn_p 0 50
rthru_bn_n thru_bn_n 0 50
xthru thru_vf_p thru_vf_n thru_vn_p thru_vn_n thru_af_p thru_af_n thru_an_p thru_an_n
+ thru_bf_p thru_bf_n thru_bn_p thru_bn_n channel

* neighbour b driven from its near end
vnext_p next_sp 0 dc 0 ac 0.5
vnext_n next_sn 0 dc 0 ac 0.5 180
rnext_vf_p next_vf_p 0 50
rnext_vf_n next_vf_n 0 50
rnext_vn_p next_vn_p 0 50
rnext_vn_n next_vn_n 0 50
cnext_vn_p next_vn_p 0 200f
cnext_vn_n next_vn_n 0 200f
rnext_af_p next_af_p 0 50
rnext_af_n next_af_n 0 50
rnext_an_p next_an_p 0 50
rnext_an_n next_an_n 0 50
cnext_an_p next_an_p 0 200f
cnext_an_n next_an_n 0 200f
rnext_bf_p next_bf_p 0 50
rnext_bf_n next_bf_n 0 50
cnext_bf_p next_bf_p 0 200f
cnext_bf_n next_bf_n 0 200f
rnext_bn_p next_sp next_bn_p 50
rnext_bn_n next_sn next_bn_n 50
xnext next_vf_p next_vf_n next_vn_p next_vn_n next_af_p next_af_n next_an_p next_an_n
+ next_bf_p next_bf_n next_bn_p next_bn_n channel

* neighbour a driven from its far end
vfext_p fext_sp 0 dc 0 ac 0.5
vfext_n fext_sn 0 dc 0 ac 0.5 180
rfext_vf_p fext_vf_p 0 50
rfext_vf_n fext_vf_n 0 50
rfext_vn_p fext_vn_p 0 50
rfext_vn_n fext_vn_n 0 50
cfext_vn_p fext_vn_p 0 200f
cfext_vn_n fext_vn_n 0 200f
rfext_af_p fext_sp fext_af_p 50
rfext_af_n fext_sn fext_af_n 50
rfext_an_p fext_an_p 0 50
rfext_an_n fext_an_n 0 50
cfext_an_p fext_an_p 0 200f
cfext_an_n fext_an_n 0 200f
rfext_bf_p fext_bf_p 0 50
rfext_bf_n fext_bf_n 0 50
cfext_bf_p fext_bf_p 0 200f
cfext_bf_n fext_bf_n 0 200f
rfext_bn_p fext_bn_p 0 50
rfext_bn_n fext_bn_n 0 50
xfext fext_vf_p fext_vf_n fext_vn_p fext_vn_n fext_af_p fext_af_n fext_an_p fext_an_n
+ fext_bf_p fext_bf_n fext_bn_p fext_bn_n channel

.control
set num_threads=1
ac dec 200 1e7 5e9

* The open-circuit source is 1 V differential, so the mixed-mode S21 is 2 Vd
let thru = 2*(v(thru_vn_p) - v(thru_vn_n))
let next = 2*(v(next_vn_p) - v(next_vn_n))
let fext = 2*(v(fext_vn_p) - v(fext_vn_n))
let il_db = -db(thru)
let next_db = db(next)
let fext_db = db(fext)
let delay_ns = -1e9*deriv(cph(thru))/(2*pi)

* differential impedance looking into the victim's far end
let zdiff = (v(thru_vf_p) - v(thru_vf_n))/((v(thru_sp) - v(thru_vf_p))/50)
let zdiff_mag = mag(zdiff)

* A failed meas keeps the old value, so every result starts at 0 and is checked
let channel_il_db = 0
let channel_il_2ghz_db = 0
let channel_il_4ghz_db = 0
let channel_next_db = 0
let channel_fext_db = 0
let channel_delay_ns = 0
let channel_zdiff_ohm = 0
meas ac channel_il_db find il_db at=1e9
meas ac channel_il_2ghz_db find il_db at=2e9
meas ac channel_il_4ghz_db find il_db at=4e9
meas ac channel_next_db find next_db at=1e9
meas ac channel_fext_db find fext_db at=1e9
meas ac channel_delay_ns find delay_ns at=1e9
meas ac channel_zdiff_ohm find zdiff_mag at=1e9
if channel_il_db = 0 | channel_il_2ghz_db = 0 | channel_il_4ghz_db = 0 | channel_next_db = 0
  echo Error: a channel_ac measurement failed
  quit 1
end
if channel_fext_db = 0 | channel_delay_ns = 0 | channel_zdiff_ohm = 0
  echo Error: a channel_ac measurement failed
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt il_db next_db fext_db
.endc
.end
