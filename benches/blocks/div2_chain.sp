div2 chain from 8 GHz to 4, 2 and 1 GHz, each stage clocking the next
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/div2.sp
.option warn=1

vsup vcc 0 {vcc}
iref0 vcc ib0 100u
iref1 vcc ib1 100u
iref2 vcc ib2 100u
iref3 vcc ib3 100u

vsp src_p 0 pwl(0 {vcc-0.15} 12.5p {vcc} 50p {vcc} 75p {vcc-0.3} 112.5p {vcc-0.3} 137.5p {vcc}) r=12.5p
vsn src_n 0 pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 50p {vcc-0.3} 75p {vcc} 112.5p {vcc} 137.5p {vcc-0.3}) r=12.5p
rsp src_p in_p 50
rsn src_n in_n 50

xbuf in_p in_n ck8_p ck8_n ib0 vcc 0 clkbuf
cck8_p ck8_p 0 45f
cck8_n ck8_n 0 45f

* 8 to 4 GHz, four dmx12 clocks and wiring beside the next div2
xd1 ck8_p ck8_n ck4_p ck4_n ck4q_p ck4q_n ib1 vcc 0 div2
c4_p ck4_p 0 90f
c4_n ck4_n 0 90f
c4q_p ck4q_p 0 105f
c4q_n ck4q_n 0 105f

* 4 to 2 GHz
xd2 ck4_p ck4_n ck2_p ck2_n ck2q_p ck2q_n ib2 vcc 0 div2
c2_p ck2_p 0 90f
c2_n ck2_n 0 90f
c2q_p ck2q_p 0 105f
c2q_n ck2q_n 0 105f

* 2 to 1 GHz, eight dmx12 clocks and c2c_clk
xd3 ck2_p ck2_n ck1_p ck1_n ck1q_p ck1q_n ib3 vcc 0 div2
c1_p ck1_p 0 165f
c1_n ck1_n 0 165f
c1q_p ck1q_p 0 165f
c1q_n ck1q_n 0 165f

.control
set num_threads=1
tran 0.5p 8n 0 1p
let vq4 = v(ck4_p) - v(ck4_n)
meas tran t1 when vq4=0 rise=1 td=4n
meas tran t2 when vq4=0 rise=2 td=4n
meas tran qmax max vq4 from=4n to=8n
meas tran qmin min vq4 from=4n to=8n
let fout4_ghz = 1e-9/(t2 - t1)
let swing4_vppd = qmax - qmin
print fout4_ghz swing4_vppd

let vq2 = v(ck2_p) - v(ck2_n)
meas tran t1 when vq2=0 rise=1 td=4n
meas tran t2 when vq2=0 rise=2 td=4n
meas tran qmax max vq2 from=4n to=8n
meas tran qmin min vq2 from=4n to=8n
let fout2_ghz = 1e-9/(t2 - t1)
let swing2_vppd = qmax - qmin
print fout2_ghz swing2_vppd

let vq1 = v(ck1_p) - v(ck1_n)
meas tran t1 when vq1=0 rise=1 td=4n
meas tran t2 when vq1=0 rise=2 td=4n
meas tran qmax max vq1 from=4n to=8n
meas tran qmin min vq1 from=4n to=8n
let fout1_ghz = 1e-9/(t2 - t1)
let swing1_vppd = qmax - qmin
print fout1_ghz swing1_vppd
.endc
.end
