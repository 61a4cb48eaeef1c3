dmx12 operating point and data input capacitance

.include $ROOT/ip/dmx12.sp

* supplies and bias
vcc vcc 0 {vcc}
vss vss 0 0
iref vcc ib 100u
irefl0 vcc ibl0 100u
irefl1 vcc ibl1 100u

* L2 clock level from a follower, static clock of 0.4 Vppd
vl1 l1 0 {vcc-0.15}
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 330 ; about 4 mA
vckp ck_p ckcm dc 0.1
vckn ck_n ckcm dc -0.1

* data at L1 with 0.4 Vppd and a differential ac drive
vdp d_p 0 dc {vcc-0.05} ac 0.5
vdn d_n 0 dc {vcc-0.25} ac 0.5 180

vsense vcc vcc_dut 0
xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc_dut vss dmx12

* next-stage dmx12 inputs, clock held in one state
xload0 q0_p q0_n ck_p ck_n l0a_p l0a_n l0b_p l0b_n ibl0 vcc vss dmx12
xload1 q1_p q1_n ck_p ck_n l1a_p l1a_n l1b_p l1b_n ibl1 vcc vss dmx12
cw0p q0_p 0 20f ; estimated wire load
cw0n q0_n 0 20f ; estimated wire load
cw1p q1_p 0 20f ; estimated wire load
cw1n q1_n 0 20f ; estimated wire load

.option warn=1
* straight to gmin stepping, because the plain newton pass loses the clock-low point at ss_bcs
.option noopiter
.nodeset v(xdut.a_p)={vcc} v(xdut.a_n)={vcc-0.3} v(xdut.b_p)={vcc} v(xdut.b_n)={vcc-0.3} v(q0_p)={vcc} v(q0_n)={vcc-0.3}
.nodeset v(xdut.m_p)={vcc} v(xdut.m_n)={vcc-0.3} v(q1_p)={vcc} v(q1_n)={vcc-0.3}

.control
set num_threads=1

* clock high
echo "state = 1"
op
let vce = vector(30)
let vce[0] = v(xdut.a_n) - v(xdut.ad)
let vce[1] = v(xdut.a_n) - v(xdut.ar)
let vce[2] = v(xdut.a_p) - v(xdut.ad)
let vce[3] = v(xdut.a_p) - v(xdut.ar)
let vce[4] = v(xdut.ad) - v(xdut.at)
let vce[5] = v(xdut.ar) - v(xdut.at)
let vce[6] = v(xdut.b_n) - v(xdut.bd)
let vce[7] = v(xdut.b_n) - v(xdut.br)
let vce[8] = v(xdut.b_p) - v(xdut.bd)
let vce[9] = v(xdut.b_p) - v(xdut.br)
let vce[10] = v(xdut.bd) - v(xdut.bt)
let vce[11] = v(xdut.br) - v(xdut.bt)
let vce[12] = v(q0_n) - v(xdut.cd)
let vce[13] = v(q0_n) - v(xdut.cr)
let vce[14] = v(q0_p) - v(xdut.cd)
let vce[15] = v(q0_p) - v(xdut.cr)
let vce[16] = v(xdut.cd) - v(xdut.ct)
let vce[17] = v(xdut.cr) - v(xdut.ct)
let vce[18] = v(xdut.m_n) - v(xdut.md)
let vce[19] = v(xdut.m_n) - v(xdut.mr)
let vce[20] = v(xdut.m_p) - v(xdut.md)
let vce[21] = v(xdut.m_p) - v(xdut.mr)
let vce[22] = v(xdut.md) - v(xdut.mt)
let vce[23] = v(xdut.mr) - v(xdut.mt)
let vce[24] = v(q1_n) - v(xdut.sd)
let vce[25] = v(q1_n) - v(xdut.sr)
let vce[26] = v(q1_p) - v(xdut.sd)
let vce[27] = v(q1_p) - v(xdut.sr)
let vce[28] = v(xdut.sd) - v(xdut.st)
let vce[29] = v(xdut.sr) - v(xdut.st)
let tail = vector(5)
let tail[0] = v(xdut.at)
let tail[1] = v(xdut.bt)
let tail[2] = v(xdut.ct)
let tail[3] = v(xdut.mt)
let tail[4] = v(xdut.st)
let max_vce_v = vecmax(vce)
let min_tail_v = vecmin(tail)
let q0_swing_v = v(q0_p) - v(q0_n)
let q1_swing_v = v(q1_p) - v(q1_n)
let supply_ma = 1000 * i(vsense) + 0.1
print max_vce_v min_tail_v q0_swing_v q1_swing_v supply_ma
ac lin 1 4g 4g
let cin_ff = 1e15 * real(imag(-i(vdp))) / (2 * pi * 4e9 * 0.5)
print cin_ff

* clock low
alter vckp dc = -0.1
alter vckn dc = 0.1
echo "state = 0"
op
let vce = vector(30)
let vce[0] = v(xdut.a_n) - v(xdut.ad)
let vce[1] = v(xdut.a_n) - v(xdut.ar)
let vce[2] = v(xdut.a_p) - v(xdut.ad)
let vce[3] = v(xdut.a_p) - v(xdut.ar)
let vce[4] = v(xdut.ad) - v(xdut.at)
let vce[5] = v(xdut.ar) - v(xdut.at)
let vce[6] = v(xdut.b_n) - v(xdut.bd)
let vce[7] = v(xdut.b_n) - v(xdut.br)
let vce[8] = v(xdut.b_p) - v(xdut.bd)
let vce[9] = v(xdut.b_p) - v(xdut.br)
let vce[10] = v(xdut.bd) - v(xdut.bt)
let vce[11] = v(xdut.br) - v(xdut.bt)
let vce[12] = v(q0_n) - v(xdut.cd)
let vce[13] = v(q0_n) - v(xdut.cr)
let vce[14] = v(q0_p) - v(xdut.cd)
let vce[15] = v(q0_p) - v(xdut.cr)
let vce[16] = v(xdut.cd) - v(xdut.ct)
let vce[17] = v(xdut.cr) - v(xdut.ct)
let vce[18] = v(xdut.m_n) - v(xdut.md)
let vce[19] = v(xdut.m_n) - v(xdut.mr)
let vce[20] = v(xdut.m_p) - v(xdut.md)
let vce[21] = v(xdut.m_p) - v(xdut.mr)
let vce[22] = v(xdut.md) - v(xdut.mt)
let vce[23] = v(xdut.mr) - v(xdut.mt)
let vce[24] = v(q1_n) - v(xdut.sd)
let vce[25] = v(q1_n) - v(xdut.sr)
let vce[26] = v(q1_p) - v(xdut.sd)
let vce[27] = v(q1_p) - v(xdut.sr)
let vce[28] = v(xdut.sd) - v(xdut.st)
let vce[29] = v(xdut.sr) - v(xdut.st)
let tail = vector(5)
let tail[0] = v(xdut.at)
let tail[1] = v(xdut.bt)
let tail[2] = v(xdut.ct)
let tail[3] = v(xdut.mt)
let tail[4] = v(xdut.st)
let max_vce_v = vecmax(vce)
let min_tail_v = vecmin(tail)
let q0_swing_v = v(q0_p) - v(q0_n)
let q1_swing_v = v(q1_p) - v(q1_n)
let supply_ma = 1000 * i(vsense) + 0.1
print max_vce_v min_tail_v q0_swing_v q1_swing_v supply_ma
ac lin 1 4g 4g
let cin_ff = 1e15 * real(imag(-i(vdp))) / (2 * pi * 4e9 * 0.5)
print cin_ff
.endc
.end
