div2 start-up from each of the four latch states and from balance at 8 GHz
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/div2.sp
.option warn=1

vsup vcc 0 {vcc}

vsp src_p 0 pwl(0 {vcc-0.15} 12.5p {vcc} 50p {vcc} 75p {vcc-0.3} 112.5p {vcc-0.3} 137.5p {vcc}) r=12.5p
vsn src_n 0 pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 50p {vcc-0.3} 75p {vcc} 112.5p {vcc} 137.5p {vcc-0.3}) r=12.5p
rsp src_p in_p 50
rsn src_n in_n 50

* one clkbuf and div2 a start state, all on the same source
iref_b1 vcc ib_b1 100u
iref_d1 vcc ib_d1 100u
xbuf1 in_p in_n ck_p1 ck_n1 ib_b1 vcc 0 clkbuf
cck_p1 ck_p1 0 45f
cck_n1 ck_n1 0 45f
xdiv1 ck_p1 ck_n1 qi_p1 qi_n1 qq_p1 qq_n1 ib_d1 vcc 0 div2
cqi_p1 qi_p1 0 105f
cqi_n1 qi_n1 0 105f
cqq_p1 qq_p1 0 105f
cqq_n1 qq_n1 0 105f

iref_b2 vcc ib_b2 100u
iref_d2 vcc ib_d2 100u
xbuf2 in_p in_n ck_p2 ck_n2 ib_b2 vcc 0 clkbuf
cck_p2 ck_p2 0 45f
cck_n2 ck_n2 0 45f
xdiv2 ck_p2 ck_n2 qi_p2 qi_n2 qq_p2 qq_n2 ib_d2 vcc 0 div2
cqi_p2 qi_p2 0 105f
cqi_n2 qi_n2 0 105f
cqq_p2 qq_p2 0 105f
cqq_n2 qq_n2 0 105f

iref_b3 vcc ib_b3 100u
iref_d3 vcc ib_d3 100u
xbuf3 in_p in_n ck_p3 ck_n3 ib_b3 vcc 0 clkbuf
cck_p3 ck_p3 0 45f
cck_n3 ck_n3 0 45f
xdiv3 ck_p3 ck_n3 qi_p3 qi_n3 qq_p3 qq_n3 ib_d3 vcc 0 div2
cqi_p3 qi_p3 0 105f
cqi_n3 qi_n3 0 105f
cqq_p3 qq_p3 0 105f
cqq_n3 qq_n3 0 105f

iref_b4 vcc ib_b4 100u
iref_d4 vcc ib_d4 100u
xbuf4 in_p in_n ck_p4 ck_n4 ib_b4 vcc 0 clkbuf
cck_p4 ck_p4 0 45f
cck_n4 ck_n4 0 45f
xdiv4 ck_p4 ck_n4 qi_p4 qi_n4 qq_p4 qq_n4 ib_d4 vcc 0 div2
cqi_p4 qi_p4 0 105f
cqi_n4 qi_n4 0 105f
cqq_p4 qq_p4 0 105f
cqq_n4 qq_n4 0 105f

iref_b5 vcc ib_b5 100u
iref_d5 vcc ib_d5 100u
xbuf5 in_p in_n ck_p5 ck_n5 ib_b5 vcc 0 clkbuf
cck_p5 ck_p5 0 45f
cck_n5 ck_n5 0 45f
xdiv5 ck_p5 ck_n5 qi_p5 qi_n5 qq_p5 qq_n5 ib_d5 vcc 0 div2
cqi_p5 qi_p5 0 105f
cqi_n5 qi_n5 0 105f
cqq_p5 qq_p5 0 105f
cqq_n5 qq_n5 0 105f

* master and slave states held only while the operating point is found, the fifth starts balanced
.ic v(xdiv1.m_p)={vcc} v(xdiv1.m_n)={vcc-0.3} v(xdiv1.s_p)={vcc} v(xdiv1.s_n)={vcc-0.3}
.ic v(xdiv2.m_p)={vcc} v(xdiv2.m_n)={vcc-0.3} v(xdiv2.s_p)={vcc-0.3} v(xdiv2.s_n)={vcc}
.ic v(xdiv3.m_p)={vcc-0.3} v(xdiv3.m_n)={vcc} v(xdiv3.s_p)={vcc} v(xdiv3.s_n)={vcc-0.3}
.ic v(xdiv4.m_p)={vcc-0.3} v(xdiv4.m_n)={vcc} v(xdiv4.s_p)={vcc-0.3} v(xdiv4.s_n)={vcc}

.control
set num_threads=1
tran 0.5p 2n 0 1p
foreach k 1 2 3 4 5
  let vqi = v(qi_p$k) - v(qi_n$k)
  let vqq = v(qq_p$k) - v(qq_n$k)
  meas tran qi_start find vqi at=0
  meas tran qq_start find vqq at=0
  meas tran t1 when vqi=0 rise=1 td=1n
  meas tran t3 when vqi=0 rise=3 td=1n
  let fout_ghz = 2e-9/(t3 - t1)
  meas tran tq when vqq=0 rise=1 td=$&t1
  let phase_deg = 360*(tq - t1)*fout_ghz*1e9
  echo start state $k
  print fout_ghz phase_deg
end
.endc
.end
