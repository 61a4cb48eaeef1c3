clkbuf transient at 8 GHz into the clock load
.include $ROOT/ip/clkbuf.sp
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

xdut inb_p inb_n out_p out_n ib vcc 0 clkbuf

* two sampler clocks and one div2 clock with wiring
cout_p out_p 0 60f
cout_n out_n 0 60f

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
meas tran isup avg i(vsup) from=2n to=3n
let current_ma = -1e3*isup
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
