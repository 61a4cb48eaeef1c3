div2 input frequency range from 1 GHz to 16 GHz
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/div2.sp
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

* four dmx12 clocks and the next div2, 15 fF each, with 30 fF estimated wire load
cqi_p qi_p 0 105f
cqi_n qi_n 0 105f
cqq_p qq_p 0 105f
cqq_n qq_n 0 105f

.control
set num_threads=1
foreach period 1000p 62.5p
  alterparam tper=$period
  reset
  echo input period $period
  tran 0.25p 7n 0 0.5p
  let vck = v(ck_p) - v(ck_n)
  let vqi = v(qi_p) - v(qi_n)
  let vqq = v(qq_p) - v(qq_n)
  meas tran t1 when vqi=0 rise=1 td=2n
  meas tran t2 when vqi=0 rise=2 td=2n
  let fout_ghz = 1e-9/(t2 - t1)
  let fin_ghz = 1e-9/$period
  print fin_ghz fout_ghz
  meas tran tq when vqq=0 rise=1 td=$&t1
  let phase_deg = 360*(tq - t1)*fout_ghz*1e9
  print phase_deg
  meas tran qimax max vqi from=2n to=7n
  meas tran qimin min vqi from=2n to=7n
  meas tran qqmax max vqq from=2n to=7n
  meas tran qqmin min vqq from=2n to=7n
  let swing_qi_vppd = qimax - qimin
  let swing_qq_vppd = qqmax - qqmin
  print swing_qi_vppd swing_qq_vppd
  meas tran tck when vck=0 rise=1 td=2n
  meas tran tqi when vqi=0 cross=1 td=$&tck
  meas tran tqq when vqq=0 cross=1 td=$&tck
  let ck_to_qi_ps = 1e12*(tqi - tck)
  let ck_to_qq_ps = 1e12*(tqq - tck)
  print ck_to_qi_ps ck_to_qq_ps
  meas tran iall avg i(vsupd) from=2n to=7n
  let div2_ma = 1e3*iall
  print div2_ma
end
.endc
.end
