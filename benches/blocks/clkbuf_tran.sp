clkbuf transient at 8 GHz into the ckd and cke loads of the lane
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/div2.sp
.option warn=1

vsup vcc 0 {vcc}
iref vcc ib 100u

* 50 ohm source a side, l1 levels, 15 ps 20-80 % edges (25 ps full ramp)
* the clock rests at its crossing for the settling window and then ramps from it, so that both
* pairs start equally warm
.param settle=20n
.csparam settle={settle}
vsp src_p 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc} 50p {vcc} 75p {vcc-0.3} 112.5p {vcc-0.3} 137.5p {vcc}) r=12.5p td={settle}
vsn src_n 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 50p {vcc-0.3} 75p {vcc} 112.5p {vcc} 137.5p {vcc-0.3}) r=12.5p td={settle}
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

* start state, from the tt operating point with the clock at its crossing
* the whole deck has no operating point at ss_bcs. .ic without uic holds these nodes while the
* device internals are solved, since uic leaves the vbic internal nodes at 0 V and the first
* time point fails. the bias gates take .nodeset so that each corner solves its own mirror
* voltage, because 100 uA into their gates settles with a time constant near 7 ns.
.nodeset v(ib)=0.832 v(ib_dv)=0.832 v(ib_e)=0.832
.nodeset v(ib_s1)=0.4405 v(ib_s2)=0.4405 v(ib_s3)=0.4405 v(ib_s4)=0.4405
.ic v(xdut.tail)=1.4585 v(xdut.col_p)=2.3255 v(xdut.col_n)=2.3255 v(out_p)=1.4411 v(out_n)=1.4411
.ic v(xedge.tail)=1.4585 v(xedge.col_p)=2.3255 v(xedge.col_n)=2.3255 v(cke_p)=1.4412 v(cke_n)=1.4412
.ic v(xs1.mq_p)=2.4994 v(xs1.mq_n)=2.1846 v(xs1.md)=1.5712 v(xs1.mr)=1.6409 v(xs1.mt)=0.5497
+ v(xs1.sd)=1.6027 v(xs1.sr)=1.6030 v(xs1.st)=0.5497 v(s1_p)=2.4997 v(s1_n)=2.1846
.ic v(xs2.mq_p)=2.4994 v(xs2.mq_n)=2.1846 v(xs2.md)=1.5712 v(xs2.mr)=1.6409 v(xs2.mt)=0.5497
+ v(xs2.sd)=1.6027 v(xs2.sr)=1.6030 v(xs2.st)=0.5497 v(s2_p)=2.4997 v(s2_n)=2.1846
.ic v(xs3.mq_p)=2.4994 v(xs3.mq_n)=2.1846 v(xs3.md)=1.5712 v(xs3.mr)=1.6409 v(xs3.mt)=0.5497
+ v(xs3.sd)=1.6027 v(xs3.sr)=1.6030 v(xs3.st)=0.5497 v(s3_p)=2.4997 v(s3_n)=2.1846
.ic v(xs4.mq_p)=2.4994 v(xs4.mq_n)=2.1846 v(xs4.md)=1.5712 v(xs4.mr)=1.6409 v(xs4.mt)=0.5497
+ v(xs4.sd)=1.6027 v(xs4.sr)=1.6030 v(xs4.st)=0.5497 v(s4_p)=2.4997 v(s4_n)=2.1846
.ic v(xdv.mtail)=0.6065 v(xdv.stail)=0.6065 v(xdv.m_trk)=1.5412 v(xdv.m_hld)=1.5412 v(xdv.s_trk)=1.5412 v(xdv.s_hld)=1.5412
.ic v(xdv.m_p)=2.3520 v(xdv.m_n)=2.3520 v(xdv.s_p)=2.3520 v(xdv.s_n)=2.3520
+ v(c4i_p)=1.4980 v(c4i_n)=1.4980 v(c4q_p)=1.4980 v(c4q_n)=1.4980

* hbt temperature rise in K, off devices left to the operating point
.ic v(xdut.xq1.t)=12.41 v(xdut.xq2.t)=12.41 v(xdut.xq3.t)=14.00 v(xdut.xq4.t)=14.00
.ic v(xedge.xq1.t)=12.41 v(xedge.xq2.t)=12.41 v(xedge.xq3.t)=13.98 v(xedge.xq4.t)=13.98
.ic v(xs1.xqdp1.t)=2.26 v(xs1.xqdp2.t)=2.26 v(xs1.xqdp3.t)=2.26 v(xs1.xqdp4.t)=2.26 v(xs1.xqmr1a.t)=4.06 v(xs1.xqmr1b.t)=4.06
+ v(xs1.xqmc1.t)=15.07 v(xs1.xqmc2.t)=16.31 v(xs1.xqsd1.t)=8.64 v(xs1.xqsr1.t)=8.63 v(xs1.xqsc1.t)=15.64 v(xs1.xqsc2.t)=15.64
.ic v(xs2.xqdp1.t)=2.26 v(xs2.xqdp2.t)=2.26 v(xs2.xqdp3.t)=2.26 v(xs2.xqdp4.t)=2.26 v(xs2.xqmr1a.t)=4.06 v(xs2.xqmr1b.t)=4.06
+ v(xs2.xqmc1.t)=15.07 v(xs2.xqmc2.t)=16.31 v(xs2.xqsd1.t)=8.64 v(xs2.xqsr1.t)=8.63 v(xs2.xqsc1.t)=15.64 v(xs2.xqsc2.t)=15.64
.ic v(xs3.xqdp1.t)=2.26 v(xs3.xqdp2.t)=2.26 v(xs3.xqdp3.t)=2.26 v(xs3.xqdp4.t)=2.26 v(xs3.xqmr1a.t)=4.06 v(xs3.xqmr1b.t)=4.06
+ v(xs3.xqmc1.t)=15.07 v(xs3.xqmc2.t)=16.31 v(xs3.xqsd1.t)=8.64 v(xs3.xqsr1.t)=8.63 v(xs3.xqsc1.t)=15.64 v(xs3.xqsc2.t)=15.64
.ic v(xs4.xqdp1.t)=2.26 v(xs4.xqdp2.t)=2.26 v(xs4.xqdp3.t)=2.26 v(xs4.xqdp4.t)=2.26 v(xs4.xqmr1a.t)=4.06 v(xs4.xqmr1b.t)=4.06
+ v(xs4.xqmc1.t)=15.07 v(xs4.xqmc2.t)=16.31 v(xs4.xqsd1.t)=8.64 v(xs4.xqsr1.t)=8.63 v(xs4.xqsc1.t)=15.64 v(xs4.xqsc2.t)=15.64
.ic v(xdv.xq1.t)=4.15 v(xdv.xq2.t)=4.15 v(xdv.xq7.t)=4.15 v(xdv.xq8.t)=4.15
.ic v(xdv.xq3.t)=1.80 v(xdv.xq4.t)=1.80 v(xdv.xq5.t)=1.80 v(xdv.xq6.t)=1.80 v(xdv.xq9.t)=1.80 v(xdv.xq10.t)=1.80
+ v(xdv.xq11.t)=1.80 v(xdv.xq12.t)=1.80
.ic v(xdv.xq13.t)=7.19 v(xdv.xq14.t)=7.19 v(xdv.xq15.t)=7.19 v(xdv.xq16.t)=7.19

.control
set num_threads=1

* settling at the crossing, then 2 ns of clock before the measured nanosecond
let t_from = settle + 2n
let t_to = settle + 3n
tran 0.5p $&t_to 0 0.5p
let vd = v(out_p) - v(out_n)
let vi = v(inb_p) - v(inb_n)
meas tran vdmax max vd from=$&t_from to=$&t_to
meas tran vdmin min vd from=$&t_from to=$&t_to
let swing_vppd = vdmax - vdmin
print swing_vppd
meas tran tin when vi=0 rise=1 td=$&t_from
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
meas tran vemax max ve from=$&t_from to=$&t_to
meas tran vemin min ve from=$&t_from to=$&t_to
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
meas tran isup avg i(vsense) from=$&t_from to=$&t_to
let current_ma = 1e3*isup + 0.1
print current_ma
meas tran cmax max v(out_p) from=$&t_from to=$&t_to
meas tran cmin min v(out_p) from=$&t_from to=$&t_to
let out_cm = (cmax + cmin)/2
print out_cm

* largest vce of the pair and the followers, limit 1.6 V
let vce_pair = v(xdut.col_n) - v(xdut.tail)
let vce_follower = v(vcc) - v(out_n)
meas tran vce_pair_max max vce_pair from=$&t_from to=$&t_to
meas tran vce_follower_max max vce_follower from=$&t_from to=$&t_to
.endc
.end
