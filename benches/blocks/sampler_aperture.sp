sampler aperture offset from a data step against the clock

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

* one data step of 80 mVppd, 20 ps edges (20 to 80 %), through 50 ohm a side, moved by the search below
vdcm dcm 0 {vcc-0.15}
vdp dp_src dcm pulse(-20m 20m 764.6p 33.3p 33.3p 1n 10n)
vdn dcm dn_src pulse(-20m 20m 764.6p 33.3p 33.3p 1n 10n)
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

.control
set num_threads=1

* the step is searched around the rising clock edge at 781.25 ps, whose decision is read 90 ps later
let early = 741.25e-12
let late = 821.25e-12
let decision = vector(2)
let clock_at = 0
let iteration = 0
while iteration < 14
  if iteration eq 0
    let step = early
  end
  if iteration eq 1
    let step = late
  end
  if iteration > 1
    let step = (early + late) / 2
  end
  let delay = step - 16.65e-12
  alter @vdp[pulse] = [ -0.02 0.02 $&delay 33.3e-12 33.3e-12 1e-9 1e-8 ]
  alter @vdn[pulse] = [ -0.02 0.02 $&delay 33.3e-12 33.3e-12 1e-9 1e-8 ]
  tran 0.5p 0.9n
  let qd = v(q_p) - v(q_n)
  let ckd = v(ck_p) - v(ck_n)
  let qv = 0
  meas tran qv find qd at=871.25p
  if iteration eq 0
    meas tran clock when ckd=0 rise=1 td=740p
    let clock_at = clock
    let decision[0] = qv
  end
  if iteration eq 1
    let decision[1] = qv
  end
  if iteration > 1
    if qv > 0
      let early = step
    else
      let late = step
    end
  end
  let iteration = iteration + 1
end

* a step well before the edge must be taken and one well after it must not
if (decision[0] > 0.1) and (decision[1] < -0.1)
  let aperture_offset_ps = 1e12 * ((early + late) / 2 - clock_at)
  let search_window_ps = 1e12 * (late - early)
  print aperture_offset_ps search_window_ps
else
  echo "aperture_check = fail, the end points did not bracket the sampling instant"
end
.endc
.end
