div2 transient, clkbuf into div2 at 8 GHz and 2 GHz
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/div2.sp
.include $ROOT/ip/dmx12.sp
.option warn=1
.param tper=125p

vsup vcc 0 {vcc}
vsupd vcc vccd 0
iref1 vcc ib1 100u
iref2 vccd ib2 100u

* 50 ohm source a side, l1 levels, 25 ps full ramps starting at the crossing
vsp src_p 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc} {tper/2-12.5p} {vcc} {tper/2+12.5p} {vcc-0.3} {tper-12.5p} {vcc-0.3} {tper+12.5p} {vcc}) r=12.5p ac 0.5
vsn src_n 0 dc {vcc-0.15} pwl(0 {vcc-0.15} 12.5p {vcc-0.3} {tper/2-12.5p} {vcc-0.3} {tper/2+12.5p} {vcc} {tper-12.5p} {vcc} {tper+12.5p} {vcc-0.3}) r=12.5p ac -0.5
rsp src_p in_p 50
rsn src_n in_n 50

xbuf in_p in_n ck_p ck_n ib1 vcc 0 clkbuf

* two sampler clock inputs and wiring beside the div2
cck_p ck_p 0 45f
cck_n ck_n 0 45f
vckp ck_p ckd_p 0
vckn ck_n ckd_n 0

xdut ckd_p ckd_n qi_p qi_n qq_p qq_n ib2 vccd 0 div2

* the lane's 4 GHz loads: qi clocks two dmx12 and the next div2, qq two dmx12,
* each over 200 um of route at 0.18 fF/um
iref_n vcc ib_n 100u
iref_x1 vcc ib_x1 100u
iref_x2 vcc ib_x2 100u
iref_x3 vcc ib_x3 100u
iref_x4 vcc ib_x4 100u
vdat_p dat_p vcc -0.1
vdat_n dat_n vcc -0.3
xnext qi_p qi_n n_p n_n nq_p nq_n ib_n vcc 0 div2
xx1 dat_p dat_n qi_n qi_p x1a_p x1a_n x1b_p x1b_n ib_x1 vcc 0 dmx12
xx2 dat_p dat_n qi_n qi_p x2a_p x2a_n x2b_p x2b_n ib_x2 vcc 0 dmx12
xx3 dat_p dat_n qq_p qq_n x3a_p x3a_n x3b_p x3b_n ib_x3 vcc 0 dmx12
xx4 dat_p dat_n qq_p qq_n x4a_p x4a_n x4b_p x4b_n ib_x4 vcc 0 dmx12
cw_qi_p qi_p 0 36f
cw_qi_n qi_n 0 36f
cw_qq_p qq_p 0 36f
cw_qq_n qq_n 0 36f
cw_n_p n_p 0 18f
cw_n_n n_n 0 18f

* bias pins near their mirrors' level: from 0 V the first newton step drives the hbt
* self-heating to NaN at ss_hot, and no stepping recovers from there
.nodeset v(ib1)=0.85 v(ib2)=0.85 v(ib_n)=0.85 v(ib_x1)=0.47 v(ib_x2)=0.47 v(ib_x3)=0.47 v(ib_x4)=0.47

* latch states of the loads, so that the operating point starts off the balanced point
.nodeset v(xx1.a_p)={vcc} v(xx1.a_n)={vcc-0.3} v(xx1.b_p)={vcc} v(xx1.b_n)={vcc-0.3} v(x1a_p)={vcc} v(x1a_n)={vcc-0.3} v(xx1.m_p)={vcc} v(xx1.m_n)={vcc-0.3} v(x1b_p)={vcc} v(x1b_n)={vcc-0.3}
.nodeset v(xx2.a_p)={vcc} v(xx2.a_n)={vcc-0.3} v(xx2.b_p)={vcc} v(xx2.b_n)={vcc-0.3} v(x2a_p)={vcc} v(x2a_n)={vcc-0.3} v(xx2.m_p)={vcc} v(xx2.m_n)={vcc-0.3} v(x2b_p)={vcc} v(x2b_n)={vcc-0.3}
.nodeset v(xx3.a_p)={vcc} v(xx3.a_n)={vcc-0.3} v(xx3.b_p)={vcc} v(xx3.b_n)={vcc-0.3} v(x3a_p)={vcc} v(x3a_n)={vcc-0.3} v(xx3.m_p)={vcc} v(xx3.m_n)={vcc-0.3} v(x3b_p)={vcc} v(x3b_n)={vcc-0.3}
.nodeset v(xx4.a_p)={vcc} v(xx4.a_n)={vcc-0.3} v(xx4.b_p)={vcc} v(xx4.b_n)={vcc-0.3} v(x4a_p)={vcc} v(x4a_n)={vcc-0.3} v(xx4.m_p)={vcc} v(xx4.m_n)={vcc-0.3} v(x4b_p)={vcc} v(x4b_n)={vcc-0.3}

.control
set num_threads=1
op
print v(xdut.m_p) v(xdut.m_n) v(qi_p) v(xdut.mtail) v(xdut.stail) v(ckd_p)
ac lin 1 8e9 8e9
let cin_ck_ff = 1e15*imag(i(vckp)/v(ckd_p))/(2*pi*8e9)
print cin_ck_ff

foreach period 125p 500p
  alterparam tper=$period
  reset
  echo input period $period
  tran 0.5p 6n 0 1p
  let vck = v(ck_p) - v(ck_n)
  let vqi = v(qi_p) - v(qi_n)
  let vqq = v(qq_p) - v(qq_n)
  meas tran t1 when vqi=0 rise=1 td=3n
  meas tran t5 when vqi=0 rise=3 td=3n
  let fout_ghz = 2e-9/(t5 - t1)
  print fout_ghz
  meas tran tq when vqq=0 rise=1 td=$&t1
  let phase_deg = 360*(tq - t1)*fout_ghz*1e9
  print phase_deg
  meas tran qimax max vqi from=3n to=6n
  meas tran qimin min vqi from=3n to=6n
  meas tran qqmax max vqq from=3n to=6n
  meas tran qqmin min vqq from=3n to=6n
  let swing_qi_vppd = qimax - qimin
  let swing_qq_vppd = qqmax - qqmin
  print swing_qi_vppd swing_qq_vppd
  meas tran tck when vck=0 rise=1 td=3n
  meas tran tqi when vqi=0 cross=1 td=$&tck
  meas tran tqq when vqq=0 cross=1 td=$&tck
  let ck_to_qi_ps = 1e12*(tqi - tck)
  let ck_to_qq_ps = 1e12*(tqq - tck)
  print ck_to_qi_ps ck_to_qq_ps
  meas tran tqf when vqi=0 fall=1 td=$&t1
  let duty_qi_pct = 100*(tqf - t1)*fout_ghz*1e9
  meas tran tqqf when vqq=0 fall=1 td=$&tq
  meas tran tq2 when vqq=0 rise=2 td=$&t1
  let duty_qq_pct = 100*(tqqf - tq)/(tq2 - tq)
  print duty_qi_pct duty_qq_pct
  let low20 = qimin + 0.2*swing_qi_vppd
  let high80 = qimin + 0.8*swing_qi_vppd
  meas tran tr20 when vqi=$&low20 rise=1 td=3n
  meas tran tr80 when vqi=$&high80 rise=1 td=$&tr20
  meas tran tf80 when vqi=$&high80 fall=1 td=$&tr80
  meas tran tf20 when vqi=$&low20 fall=1 td=$&tf80
  let rise_qi_ps = 1e12*(tr80 - tr20)
  let fall_qi_ps = 1e12*(tf20 - tf80)
  print rise_qi_ps fall_qi_ps
  meas tran iall avg i(vsupd) from=3n to=6n
  let div2_ma = 1e3*iall
  print div2_ma

  * largest vce of each device kind, least tail drain voltage, largest forward vbc
  let vce_clock = v(xdut.m_trk) - v(xdut.mtail)
  let vce_track = v(xdut.m_n) - v(xdut.m_trk)
  let vce_hold = v(xdut.m_n) - v(xdut.m_hld)
  let vce_follower = v(vcc) - v(qi_n)
  let vbc_track = v(xdut.s_n) - v(xdut.m_n)
  meas tran vce_clock_max max vce_clock from=3n to=6n
  meas tran vce_track_max max vce_track from=3n to=6n
  meas tran vce_hold_max max vce_hold from=3n to=6n
  meas tran vce_follower_max max vce_follower from=3n to=6n
  meas tran vbc_track_max max vbc_track from=3n to=6n
  meas tran tail_min min v(xdut.mtail) from=3n to=6n
end
.endc
.end
