sampler input-referred offset from a slow input ramp, up and then down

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

* differential ramp of +-12 mV, 0.4 mV a clock cycle, up and then down, through 50 ohm a side
vdcm dcm 0 {vcc-0.15}
vdp dp_src dcm pwl(0 -6m 0.5n -6m 8n 6m 8.5n 6m 16n -6m)
vdn dcm dn_src pwl(0 -6m 0.5n -6m 8n 6m 8.5n 6m 16n -6m)
rdp dp_src d_p 50
rdn dn_src d_n 50

xdut d_p d_n ck_p ck_n q_p q_n ib vcc vss sampler

* one dmx12 data input, clock held in one state
vlckp lck_p ckcm 0.1
vlckn lck_n ckcm -0.1
xload q_p q_n lck_p lck_n la_p la_n lb_p lb_n ibl vcc vss dmx12
cwp q_p 0 20f ; estimated wire load
cwn q_n 0 20f ; estimated wire load

.option warn=1
.tran 1p 16.2n

.control
set num_threads=1
run
linearize v(q_p) v(q_n) v(d_p) v(d_n)
let qd = v(q_p) - v(q_n)
let vin = v(d_p) - v(d_n)

* decision of edge j is read 90 ps after it, the input is taken at the edge
let up_mv = 1000
let down_mv = 1000
let previous = qd[(2 * 2 + 0.5) * 62.5 + 90]
let j = 3
while j < 128
  let k = (2 * j + 0.5) * 62.5
  let now = qd[k + 90]
  if (previous < 0) and (now > 0) and (k < 8250) and (up_mv > 999)
    let up_mv = 1000 * vin[k]
  end
  if (previous > 0) and (now < 0) and (k > 8250) and (down_mv > 999)
    let down_mv = 1000 * vin[k]
  end
  let previous = now
  let j = j + 1
end
let offset_mv = (up_mv + down_mv) / 2
let hysteresis_mv = up_mv - down_mv
if (up_mv > 999) or (down_mv > 999)
  echo "offset_check = fail, the output did not flip on both ramps"
  let offset_mv = 1000
end
print up_mv down_mv offset_mv hysteresis_mv
.endc
.end
