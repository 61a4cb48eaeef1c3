sampler at 16 Gb/s with an 8 GHz clock

.include $ROOT/ip/sampler.sp
.include $ROOT/ip/dmx12.sp

* supplies and bias
vcc vcc 0 {vcc}
vss vss 0 0
iref vcc ib 100u
irefl vcc ibl 100u

* L2 clock level from a follower, so it tracks Vbe at every corner
vl1 l1 0 {vcc-0.15}
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 330 ; about 4 mA

* 8 GHz clock, 0.4 Vppd, 15 ps edges (20 to 80 %) through 50 ohm a side
* rising crossings fall in the middle of even bits
vckp ckp_src ckcm pulse(-0.1 0.1 18.75p 25p 25p 37.5p 125p)
vckn ckcm ckn_src pulse(-0.1 0.1 18.75p 25p 25p 37.5p 125p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* PRBS7 data, 16 Gb/s, 80 mVppd at L1, 20 ps edges (20 to 80 %) through 50 ohm a side
vdcm dcm 0 {vcc-0.15}
vdp dp_src dcm pwl(0p 0.02 420.85p 0.02 454.15p -0.02 795.85p -0.02 829.15p 0.02 858.35p 0.02 891.65p -0.02
+ 1170.85p -0.02 1204.15p 0.02 1295.85p 0.02 1329.15p -0.02 1545.85p -0.02 1579.15p 0.02
+ 1608.35p 0.02 1641.65p -0.02 1670.85p -0.02 1704.15p 0.02 1733.35p 0.02 1766.65p -0.02
+ 1920.85p -0.02 1954.15p 0.02 2170.85p 0.02 2204.15p -0.02 2295.85p -0.02 2329.15p 0.02
+ 2358.35p 0.02 2391.65p -0.02 2545.85p -0.02 2579.15p 0.02 2608.35p 0.02 2641.65p -0.02
+ 2670.85p -0.02 2704.15p 0.02 2795.85p 0.02 2829.15p -0.02 2920.85p -0.02 2954.15p 0.02
+ 3108.35p 0.02 3141.65p -0.02 3170.85p -0.02 3204.15p 0.02 3233.35p 0.02 3266.65p -0.02
+ 3295.85p -0.02 3329.15p 0.02 3358.35p 0.02 3391.65p -0.02 3483.35p -0.02 3516.65p 0.02
+ 3795.85p 0.02 3829.15p -0.02 3858.35p -0.02 3891.65p 0.02 3920.85p 0.02 3954.15p -0.02
+ 4170.85p -0.02 4204.15p 0.02 4358.35p 0.02 4391.65p -0.02 4545.85p -0.02 4579.15p 0.02
+ 4608.35p 0.02 4641.65p -0.02 4733.35p -0.02 4766.65p 0.02 4795.85p 0.02 4829.15p -0.02
+ 4920.85p -0.02 4954.15p 0.02 5045.85p 0.02 5079.15p -0.02 5108.35p -0.02 5141.65p 0.02
+ 5233.35p 0.02 5266.65p -0.02 5295.85p -0.02 5329.15p 0.02 5358.35p 0.02 5391.65p -0.02
+ 5420.85p -0.02 5454.15p 0.02 5545.85p 0.02 5579.15p -0.02 5608.35p -0.02 5641.65p 0.02
+ 5858.35p 0.02 5891.65p -0.02 5920.85p -0.02 5954.15p 0.02 6045.85p 0.02 6079.15p -0.02
+ 6233.35p -0.02 6266.65p 0.02 6358.35p 0.02 6391.65p -0.02 6420.85p -0.02 6454.15p 0.02
+ 6483.35p 0.02 6516.65p -0.02 6608.35p -0.02 6641.65p 0.02 6670.85p 0.02 6704.15p -0.02
+ 6733.35p -0.02 6766.65p 0.02 6920.85p 0.02 6954.15p -0.02 6983.35p -0.02 7016.65p 0.02
+ 7170.85p 0.02 7204.15p -0.02 7295.85p -0.02 7329.15p 0.02 7420.85p 0.02 7454.15p -0.02
+ 7545.85p -0.02 7579.15p 0.02 7608.35p 0.02 7641.65p -0.02 7670.85p -0.02 7704.15p 0.02
+ 7733.35p 0.02 7766.65p -0.02 7795.85p -0.02 7829.15p 0.02 7858.35p 0.02 7891.65p -0.02
+ 7920.85p -0.02 7954.15p 0.02 8358.35p 0.02 8391.65p -0.02 8733.35p -0.02 8766.65p 0.02
+ 8795.85p 0.02 8829.15p -0.02)
vdn dcm dn_src pwl(0p 0.02 420.85p 0.02 454.15p -0.02 795.85p -0.02 829.15p 0.02 858.35p 0.02 891.65p -0.02
+ 1170.85p -0.02 1204.15p 0.02 1295.85p 0.02 1329.15p -0.02 1545.85p -0.02 1579.15p 0.02
+ 1608.35p 0.02 1641.65p -0.02 1670.85p -0.02 1704.15p 0.02 1733.35p 0.02 1766.65p -0.02
+ 1920.85p -0.02 1954.15p 0.02 2170.85p 0.02 2204.15p -0.02 2295.85p -0.02 2329.15p 0.02
+ 2358.35p 0.02 2391.65p -0.02 2545.85p -0.02 2579.15p 0.02 2608.35p 0.02 2641.65p -0.02
+ 2670.85p -0.02 2704.15p 0.02 2795.85p 0.02 2829.15p -0.02 2920.85p -0.02 2954.15p 0.02
+ 3108.35p 0.02 3141.65p -0.02 3170.85p -0.02 3204.15p 0.02 3233.35p 0.02 3266.65p -0.02
+ 3295.85p -0.02 3329.15p 0.02 3358.35p 0.02 3391.65p -0.02 3483.35p -0.02 3516.65p 0.02
+ 3795.85p 0.02 3829.15p -0.02 3858.35p -0.02 3891.65p 0.02 3920.85p 0.02 3954.15p -0.02
+ 4170.85p -0.02 4204.15p 0.02 4358.35p 0.02 4391.65p -0.02 4545.85p -0.02 4579.15p 0.02
+ 4608.35p 0.02 4641.65p -0.02 4733.35p -0.02 4766.65p 0.02 4795.85p 0.02 4829.15p -0.02
+ 4920.85p -0.02 4954.15p 0.02 5045.85p 0.02 5079.15p -0.02 5108.35p -0.02 5141.65p 0.02
+ 5233.35p 0.02 5266.65p -0.02 5295.85p -0.02 5329.15p 0.02 5358.35p 0.02 5391.65p -0.02
+ 5420.85p -0.02 5454.15p 0.02 5545.85p 0.02 5579.15p -0.02 5608.35p -0.02 5641.65p 0.02
+ 5858.35p 0.02 5891.65p -0.02 5920.85p -0.02 5954.15p 0.02 6045.85p 0.02 6079.15p -0.02
+ 6233.35p -0.02 6266.65p 0.02 6358.35p 0.02 6391.65p -0.02 6420.85p -0.02 6454.15p 0.02
+ 6483.35p 0.02 6516.65p -0.02 6608.35p -0.02 6641.65p 0.02 6670.85p 0.02 6704.15p -0.02
+ 6733.35p -0.02 6766.65p 0.02 6920.85p 0.02 6954.15p -0.02 6983.35p -0.02 7016.65p 0.02
+ 7170.85p 0.02 7204.15p -0.02 7295.85p -0.02 7329.15p 0.02 7420.85p 0.02 7454.15p -0.02
+ 7545.85p -0.02 7579.15p 0.02 7608.35p 0.02 7641.65p -0.02 7670.85p -0.02 7704.15p 0.02
+ 7733.35p 0.02 7766.65p -0.02 7795.85p -0.02 7829.15p 0.02 7858.35p 0.02 7891.65p -0.02
+ 7920.85p -0.02 7954.15p 0.02 8358.35p 0.02 8391.65p -0.02 8733.35p -0.02 8766.65p 0.02
+ 8795.85p 0.02 8829.15p -0.02)
rdp dp_src d_p 50
rdn dn_src d_n 50

vsense vcc vcc_dut 0
xdut d_p d_n ck_p ck_n q_p q_n ib vcc_dut vss sampler

* one dmx12 data input, clock held in one state
vlckp lck_p ckcm 0.1
vlckn lck_n ckcm -0.1
xload q_p q_n lck_p lck_n la_p la_n lb_p lb_n ibl vcc vss dmx12
cwp q_p 0 20f ; estimated wire load
cwn q_n 0 20f ; estimated wire load

.option warn=1
.tran 1p 9n

.control
set num_threads=1
run
linearize v(q_p) v(q_n) v(ck_p) v(ck_n) vsense#branch
meas tran supply avg vsense#branch from=1n to=9n
let supply_ma = 1000 * supply + 0.1
let qd = v(q_p) - v(q_n)
let ckd = v(ck_p) - v(ck_n)
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0

* bit 2j is taken on rising edge j and read 90 ps later
let errors = 0
let counted = 0
let worst_mv = 1
let delay_sum = 0
let delays = 0
let j = 4
while j < 68
  let tedge = (2 * j + 0.5) * 62.5e-12
  let k = (2 * j + 0.5) * 62.5 + 90
  let b = pat[2 * j]
  let v = qd[k]
  if (v > 0) ne (b > 0.5)
    let errors = errors + 1
  end
  if abs(v) < worst_mv
    let worst_mv = abs(v)
  end
  let counted = counted + 1
  if pat[2 * j] ne pat[2 * j - 2]
    let tc = 0
    let tq = 0
    let from = tedge - 30e-12
    meas tran tc when ckd=0 rise=1 td=$&from
    meas tran tq when qd=0 cross=1 td=$&from
    let d = tq - tc
    if (d > 0) and (d < 80e-12)
      let delay_sum = delay_sum + d
      let delays = delays + 1
    end
  end
  let j = j + 1
end
let bit_errors = errors
let bits_counted = counted
let min_output_mv = 1000 * worst_mv
let tcq_ps = 1e12 * delay_sum / delays
let tcq_edges = delays
print bit_errors bits_counted min_output_mv tcq_ps tcq_edges supply_ma
.endc
.end
