sampler operating point and data input capacitance

.include $ROOT/ip/sampler.sp
.include $ROOT/ip/dmx12.sp

* supplies and bias
vcc vcc 0 {vcc}
vss vss 0 0
iref vcc ib 100u
irefl vcc ibl 100u

* L2 clock level from a follower, static clock of 0.4 Vppd
vl1 l1 0 {vcc-0.15}
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 330 ; about 4 mA
vckp ck_p ckcm dc 0.1
vckn ck_n ckcm dc -0.1

* data at L1 with 0.2 Vppd and a differential ac drive
vdp d_p 0 dc {vcc-0.1} ac 0.5
vdn d_n 0 dc {vcc-0.2} ac 0.5 180

vsense vcc vcc_dut 0
xdut d_p d_n ck_p ck_n q_p q_n ib vcc_dut vss sampler

vlckp lck_p ckcm 0.1
vlckn lck_n ckcm -0.1
xload q_p q_n lck_p lck_n la_p la_n lb_p lb_n ibl vcc vss dmx12
cwp q_p 0 20f ; estimated wire load
cwn q_n 0 20f ; estimated wire load

.option warn=1
.nodeset v(xdut.mq_p)={vcc} v(xdut.mq_n)={vcc-0.3} v(q_p)={vcc} v(q_n)={vcc-0.3}

.control
set num_threads=1

* clock high holds the master
echo "state = 1"
op
let vce = vector(12)
let vce[0] = v(xdut.mq_n) - v(xdut.md)
let vce[1] = v(xdut.mq_p) - v(xdut.md)
let vce[2] = v(xdut.mq_n) - v(xdut.mr)
let vce[3] = v(xdut.mq_p) - v(xdut.mr)
let vce[4] = v(xdut.md) - v(xdut.mt)
let vce[5] = v(xdut.mr) - v(xdut.mt)
let vce[6] = v(q_n) - v(xdut.sd)
let vce[7] = v(q_p) - v(xdut.sd)
let vce[8] = v(q_n) - v(xdut.sr)
let vce[9] = v(q_p) - v(xdut.sr)
let vce[10] = v(xdut.sd) - v(xdut.st)
let vce[11] = v(xdut.sr) - v(xdut.st)
let max_vce_v = vecmax(vce)
let min_vce_v = vecmin(vce)
let master_tail_v = v(xdut.mt)
let slave_tail_v = v(xdut.st)
let master_swing_v = v(xdut.mq_p) - v(xdut.mq_n)
let output_swing_v = v(q_p) - v(q_n)
let supply_ma = 1000 * i(vsense) + 0.1
print max_vce_v min_vce_v master_tail_v slave_tail_v master_swing_v output_swing_v supply_ma
ac lin 1 8g 8g
let cin_ff = 1e15 * real(imag(-i(vdp))) / (2 * pi * 8e9 * 0.5)
print cin_ff

* clock low lets the master track
alter vckp dc = -0.1
alter vckn dc = 0.1
echo "state = 0"
op
let vce = vector(12)
let vce[0] = v(xdut.mq_n) - v(xdut.md)
let vce[1] = v(xdut.mq_p) - v(xdut.md)
let vce[2] = v(xdut.mq_n) - v(xdut.mr)
let vce[3] = v(xdut.mq_p) - v(xdut.mr)
let vce[4] = v(xdut.md) - v(xdut.mt)
let vce[5] = v(xdut.mr) - v(xdut.mt)
let vce[6] = v(q_n) - v(xdut.sd)
let vce[7] = v(q_p) - v(xdut.sd)
let vce[8] = v(q_n) - v(xdut.sr)
let vce[9] = v(q_p) - v(xdut.sr)
let vce[10] = v(xdut.sd) - v(xdut.st)
let vce[11] = v(xdut.sr) - v(xdut.st)
let max_vce_v = vecmax(vce)
let min_vce_v = vecmin(vce)
let master_tail_v = v(xdut.mt)
let slave_tail_v = v(xdut.st)
let master_swing_v = v(xdut.mq_p) - v(xdut.mq_n)
let output_swing_v = v(q_p) - v(q_n)
let supply_ma = 1000 * i(vsense) + 0.1
print max_vce_v min_vce_v master_tail_v slave_tail_v master_swing_v output_swing_v supply_ma
ac lin 1 8g 8g
let cin_ff = 1e15 * real(imag(-i(vdp))) / (2 * pi * 8e9 * 0.5)
print cin_ff
.endc
.end
