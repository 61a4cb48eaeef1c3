clock and 4 Gb/s edge timing at the decimator inputs
.include $ROOT/ip/clkbuf.sp
.include $ROOT/ip/div2.sp
.include $ROOT/ip/dmx12.sp
.option warn=1

vsup vcc 0 {vcc}
iref0 vcc ib0 100u
iref1 vcc ib1 100u
iref2 vcc ib2 100u
iref3 vcc ib3 100u
iref4 vcc ib4 100u

vsp src_p 0 pwl(0 {vcc-0.15} 12.5p {vcc} 50p {vcc} 75p {vcc-0.3} 112.5p {vcc-0.3} 137.5p {vcc}) r=12.5p
vsn src_n 0 pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 50p {vcc-0.3} 75p {vcc} 112.5p {vcc} 137.5p {vcc-0.3}) r=12.5p
rsp src_p in_p 50
rsn src_n in_n 50
xbuf in_p in_n ck8_p ck8_n ib0 vcc 0 clkbuf
cck8_p ck8_p 0 45f
cck8_n ck8_n 0 45f

xd1 ck8_p ck8_n ck4_p ck4_n ck4q_p ck4q_n ib1 vcc 0 div2
c4_p ck4_p 0 90f
c4_n ck4_n 0 90f
c4q_p ck4q_p 0 87f
c4q_n ck4q_n 0 87f

* edge dmx12 on the 4 GHz q clock, data 1100 at 8 Gb/s from the sampler level
vdp dp 0 pwl(0 {vcc} 230p {vcc} 250p {vcc-0.3} 480p {vcc-0.3} 500p {vcc}) r=0
vdn dn 0 pwl(0 {vcc-0.3} 230p {vcc-0.3} 250p {vcc} 480p {vcc} 500p {vcc-0.3}) r=0
rdp dp d_p 120
rdn dn d_n 120
xxe d_p d_n ck4q_p ck4q_n e0_p e0_n e1_p e1_n ib4 vcc 0 dmx12
ce0p e0_p 0 30f
ce0n e0_n 0 30f
ce1p e1_p 0 30f
ce1n e1_n 0 30f

xd2 ck4_p ck4_n ck2_p ck2_n ck2q_p ck2q_n ib2 vcc 0 div2
c2_p ck2_p 0 90f
c2_n ck2_n 0 90f
c2q_p ck2q_p 0 105f
c2q_n ck2q_n 0 105f

xd3 ck2_p ck2_n ck1_p ck1_n ck1q_p ck1q_n ib3 vcc 0 div2
c1_p ck1_p 0 200f
c1_n ck1_n 0 200f
c1q_p ck1q_p 0 165f
c1q_n ck1q_n 0 165f

.control
set num_threads=1
tran 0.5p 8n 0 1p
let v4 = v(ck4_p) - v(ck4_n)
let v4q = v(ck4q_p) - v(ck4q_n)
let ve0 = v(e0_p) - v(e0_n)
let v2 = v(ck2_p) - v(ck2_n)
let v1 = v(ck1_p) - v(ck1_n)
meas tran t1r when v1=0 rise=1 td=5n
meas tran t1f when v1=0 fall=1 td=5n
meas tran t2a when v2=0 cross=1 td=4.6n
meas tran t4a when v4=0 rise=1 td=4.6n
meas tran t4q when v4q=0 rise=1 td=4.6n
meas tran te0 when ve0=0 cross=1 td=4.6n
meas tran tr1 when v1=0.1 rise=1 td=5.5n
meas tran tr0 when v1=-0.1 rise=1 td=5.5n
print t1r t1f t2a t4a t4q te0 tr0 tr1
meas tran sw1 pp v1 from=5n to=8n
meas tran sw2 pp v2 from=5n to=8n
print sw1 sw2
wrdata timing.txt v4 v4q ve0 v2 v1
.endc
.end
