clkbuf transient at 8 GHz into the ckd and cke loads of the lane
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/div2.sp
.option warn=1

vsup vcc 0 {vcc}
iref vcc ib 100u

* 50 ohm source a side, l1 levels, 15 ps 20-80 % edges (25 ps full ramp)
* the ramps start at the crossing so that both pairs start equally warm
vsp src_p 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc} 50p {vcc} 75p {vcc-0.3} 112.5p {vcc-0.3} 137.5p {vcc}) r=12.5p ac 0.5
vsn src_n 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 50p {vcc-0.3} 75p {vcc} 112.5p {vcc} 137.5p {vcc-0.3}) r=12.5p ac -0.5
rsp src_p in_p 50
rsn src_n in_n 50
vip in_p inb_p 0
vin in_n inb_n 0

vsense vcc vcc_dut 0
xdut inb_p inb_n out_p out_n ib vcc_dut 0 clkbuf

* ckd: two samplers, the first divider and 150 um of route at 0.18 fF/um
iref_s1 vcc ib_s1 100u
iref_s2 vcc ib_s2 100u
iref_dv vcc ib_dv 100u
vdat_p dat_p vcc -0.1
vdat_n dat_n vcc -0.3
xs1 dat_p dat_n out_p out_n s1_p s1_n ib_s1 vcc 0 sampler
xs2 dat_p dat_n out_n out_p s2_p s2_n ib_s2 vcc 0 sampler
xdv out_p out_n c4i_p c4i_n c4q_p c4q_n ib_dv vcc 0 div2
cw_ckd_p out_p 0 27f
cw_ckd_n out_n 0 27f

* cke from the same input: two samplers, the divider's stand-in and the same route
iref_e vcc ib_e 100u
iref_s3 vcc ib_s3 100u
iref_s4 vcc ib_s4 100u
xedge inb_p inb_n cke_p cke_n ib_e vcc 0 clkbuf
xs3 dat_p dat_n cke_p cke_n s3_p s3_n ib_s3 vcc 0 sampler
xs4 dat_p dat_n cke_n cke_p s4_p s4_n ib_s4 vcc 0 sampler
xcm_p cke_p 0 cap_cmim w=2.6u l=2.6u
xcm_n cke_n 0 cap_cmim w=2.6u l=2.6u
cw_cke_p cke_p 0 27f
cw_cke_n cke_n 0 27f

.control
set num_threads=1
op
print v(xdut.col_p) v(xdut.col_n) v(out_p) v(out_n) v(xdut.tail) v(ib)
ac lin 1 8e9 8e9
let cin_ff = 1e15*imag(i(vip)/v(inb_p))/(2*pi*8e9)
print cin_ff
tran 0.5p 3n 0 0.5p
let vd = v(out_p) - v(out_n)
let vi = v(inb_p) - v(inb_n)
meas tran vdmax max vd from=2n to=3n
meas tran vdmin min vd from=2n to=3n
let swing_vppd = vdmax - vdmin
print swing_vppd
meas tran tin when vi=0 rise=1 td=2n
meas tran tinf when vi=0 fall=1 td=$&tin
meas tran tin2 when vi=0 rise=1 td=$&tinf
meas tran tr1 when vd=0 rise=1 td=$&tin
meas tran tf1 when vd=0 fall=1 td=$&tr1
meas tran tr2 when vd=0 rise=1 td=$&tf1
let duty_in_pct = 100*(tinf - tin)/(tin2 - tin)
print duty_in_pct
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
print duty_pct
let delay_ps = 1e12*(tr1 - tin)
print delay_ps
let ve = v(cke_p) - v(cke_n)
meas tran te1 when ve=0 rise=1 td=$&tin
meas tran tef1 when ve=0 fall=1 td=$&te1
let skew_rise_ps = 1e12*(te1 - tr1)
let skew_fall_ps = 1e12*(tef1 - tf1)
print skew_rise_ps skew_fall_ps
meas tran vemax max ve from=2n to=3n
meas tran vemin min ve from=2n to=3n
let cke_swing_vppd = vemax - vemin
print cke_swing_vppd
let low20 = vdmin + 0.2*swing_vppd
let high80 = vdmin + 0.8*swing_vppd
meas tran trise20 when vd=$&low20 rise=1 td=$&tin
meas tran trise80 when vd=$&high80 rise=1 td=$&trise20
meas tran tfall80 when vd=$&high80 fall=1 td=$&trise80
meas tran tfall20 when vd=$&low20 fall=1 td=$&tfall80
let rise_ps = 1e12*(trise80 - trise20)
let fall_ps = 1e12*(tfall20 - tfall80)
print rise_ps fall_ps
meas tran isup avg i(vsense) from=2n to=3n
let current_ma = 1e3*isup + 0.1
print current_ma
meas tran cmax max v(out_p) from=2n to=3n
meas tran cmin min v(out_p) from=2n to=3n
let out_cm = (cmax + cmin)/2
print out_cm

* largest vce of the pair and the followers, limit 1.6 V
let vce_pair = v(xdut.col_n) - v(xdut.tail)
let vce_follower = v(vcc) - v(out_n)
meas tran vce_pair_max max vce_pair from=2n to=3n
meas tran vce_follower_max max vce_follower from=2n to=3n
.endc
.end
