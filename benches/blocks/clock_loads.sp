clock loads on ck1g, dmx12_2ma, decim and c2c_clk whole and as their clock input stages, and the dmx12_2ma data input
.include $ROOT/ip/div2.sp
.include $ROOT/ip/dmx12_2ma.sp
.include $ROOT/ip/decim.sp
.include $ROOT/ip/c2c_clk.sp
.include $ROOT/ip/c2c_slice.sp
.include $ROOT/benches/parts/clock_loads.sp
.option warn=1

* the rest of ck1g a side, so that its edges are as slow as in silicon: seven more dmx12_2ma at
* 46 fF (twice the differential load found here at tt), the decimator at 55 fF (the same scaled
* to its 14 clock devices), c2c_clk at 6 fF, and 400 um of trunk and route at 72 fF
.param crest=460f

* supplies ramp up from zero, because no operating point of this many latches and followers
* converged from the full supplies
* the reference currents are there from the start, because the dividers' mirror gates would
* take some 30 ns to charge behind a ramped reference
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd_supply 0 pwl(0 0 1n {vdd})
vss vss 0 0

* 2 GHz clock at l1 levels below vcc, 25 ps full ramps, into one div2 a cell under test
vsp src_p vcc pwl(0 -0.15 12.5p 0 237.5p 0 262.5p -0.3 487.5p -0.3 512.5p 0) r=12.5p
vsn src_n vcc pwl(0 -0.15 12.5p -0.3 237.5p -0.3 262.5p 0 487.5p 0 512.5p -0.3) r=12.5p

* ck1g from a div2's qi followers, as xdiv3, with the rest of the trunk's load, and the pins
* of each cell behind 0 V sense sources
* the unequal loads on qq start the divider, which stays balanced from the ramp otherwise
iref_dmx vcc ib_dmx 100u
rsp_dmx src_p in_p_dmx 50
rsn_dmx src_n in_n_dmx 50
xdiv_dmx in_p_dmx in_n_dmx ckp_dmx ckn_dmx qq_p_dmx qq_n_dmx ib_dmx vcc vss div2
crp_dmx ckp_dmx vss {crest}
crn_dmx ckn_dmx vss {crest}
cqp_dmx qq_p_dmx vss 18f
cqn_dmx qq_n_dmx vss 20f
vsp_dmx ckp_dmx pinp_dmx 0
vsn_dmx ckn_dmx pinn_dmx 0

iref_dmxs vcc ib_dmxs 100u
rsp_dmxs src_p in_p_dmxs 50
rsn_dmxs src_n in_n_dmxs 50
xdiv_dmxs in_p_dmxs in_n_dmxs ckp_dmxs ckn_dmxs qq_p_dmxs qq_n_dmxs ib_dmxs vcc vss div2
crp_dmxs ckp_dmxs vss {crest}
crn_dmxs ckn_dmxs vss {crest}
cqp_dmxs qq_p_dmxs vss 18f
cqn_dmxs qq_n_dmxs vss 20f
vsp_dmxs ckp_dmxs pinp_dmxs 0
vsn_dmxs ckn_dmxs pinn_dmxs 0

iref_clk vcc ib_clk 100u
rsp_clk src_p in_p_clk 50
rsn_clk src_n in_n_clk 50
xdiv_clk in_p_clk in_n_clk ckp_clk ckn_clk qq_p_clk qq_n_clk ib_clk vcc vss div2
crp_clk ckp_clk vss {crest}
crn_clk ckn_clk vss {crest}
cqp_clk qq_p_clk vss 18f
cqn_clk qq_n_clk vss 20f
vsp_clk ckp_clk pinp_clk 0
vsn_clk ckn_clk pinn_clk 0

iref_clks vcc ib_clks 100u
rsp_clks src_p in_p_clks 50
rsn_clks src_n in_n_clks 50
xdiv_clks in_p_clks in_n_clks ckp_clks ckn_clks qq_p_clks qq_n_clks ib_clks vcc vss div2
crp_clks ckp_clks vss {crest}
crn_clks ckn_clks vss {crest}
cqp_clks qq_p_clks vss 18f
cqn_clks qq_n_clks vss 20f
vsp_clks ckp_clks pinp_clks 0
vsn_clks ckn_clks pinn_clks 0

iref_dec vcc ib_dec 100u
rsp_dec src_p in_p_dec 50
rsn_dec src_n in_n_dec 50
xdiv_dec in_p_dec in_n_dec ckp_dec ckn_dec qq_p_dec qq_n_dec ib_dec vcc vss div2
crp_dec ckp_dec vss {crest}
crn_dec ckn_dec vss {crest}
cqp_dec qq_p_dec vss 18f
cqn_dec qq_n_dec vss 20f
vsp_dec ckp_dec pinp_dec 0
vsn_dec ckn_dec pinn_dec 0

iref_decs vcc ib_decs 100u
rsp_decs src_p in_p_decs 50
rsn_decs src_n in_n_decs 50
xdiv_decs in_p_decs in_n_decs ckp_decs ckn_decs qq_p_decs qq_n_decs ib_decs vcc vss div2
crp_decs ckp_decs vss {crest}
crn_decs ckn_decs vss {crest}
cqp_decs qq_p_decs vss 18f
cqn_decs qq_n_decs vss 20f
vsp_decs ckp_decs pinp_decs 0
vsn_decs ckn_decs pinn_decs 0

* whole dmx12_2ma, data held at 1 behind the 790 ohm of a second-rank output, outputs into
* the slices
iref_cell vcc ib_cell 100u
vdp dp_src vcc 0
vdn dn_src vcc -0.3
rdp dp_src d_p 790
rdn dn_src d_n 790
cwdp d_p vss 18f ; wire, 100 um from the second rank
cwdn d_n vss 18f ; wire, 100 um from the second rank
xdmx d_p d_n pinp_dmx pinn_dmx q0_p q0_n q1_p q1_n ib_cell vcc vss dmx12_2ma
cw0p q0_p vss 18f ; wire, 100 um to the slice
cw0n q0_n vss 18f ; wire, 100 um to the slice
cw1p q1_p vss 18f ; wire, 100 um to the slice
cw1n q1_n vss 18f ; wire, 100 um to the slice
xslice0 q0_p q0_n vss vss s00 s01 s02 s03 vcc vdd_supply vss c2c_slice
xslice1 q1_p q1_n vss vss s10 s11 s12 s13 vcc vdd_supply vss c2c_slice

* dmx12_2ma clock input stage
iref_stage vcc ib_stage 100u
xdmxs pinp_dmxs pinn_dmxs ib_stage vcc vss dmx12_2ma_clock

* whole decim, e0 to e3 held at 1 behind the 300 ohm of a first-rank dmx12 output, its outputs
* into the slices
iref_dcell vcc ib_dcell 100u
vep ep_src vcc 0
ven en_src vcc -0.3
re0p ep_src e0_p 300
cwe0p e0_p vss 18f ; wire, 100 um from the first rank
re0n en_src e0_n 300
cwe0n e0_n vss 18f ; wire, 100 um from the first rank
re1p ep_src e1_p 300
cwe1p e1_p vss 18f ; wire, 100 um from the first rank
re1n en_src e1_n 300
cwe1n e1_n vss 18f ; wire, 100 um from the first rank
re2p ep_src e2_p 300
cwe2p e2_p vss 18f ; wire, 100 um from the first rank
re2n en_src e2_n 300
cwe2n e2_n vss 18f ; wire, 100 um from the first rank
re3p ep_src e3_p 300
cwe3p e3_p vss 18f ; wire, 100 um from the first rank
re3n en_src e3_n 300
cwe3n e3_n vss 18f ; wire, 100 um from the first rank
xdec e0_p e0_n e1_p e1_n e2_p e2_n e3_p e3_n pinp_dec pinn_dec k0_p k0_n k1_p k1_n ib_dcell vcc vss decim
ck0_p k0_p vss 22f ; wire and slice input
ck0_n k0_n vss 22f ; wire and slice input
ck1_p k1_p vss 22f ; wire and slice input
ck1_n k1_n vss 22f ; wire and slice input

* decim clock input stage, the same inputs held the same way
iref_dstage vcc ib_dstage 100u
rse0p ep_src se0_p 300
cwse0p se0_p vss 18f ; wire, 100 um from the first rank
rse0n en_src se0_n 300
cwse0n se0_n vss 18f ; wire, 100 um from the first rank
rse1p ep_src se1_p 300
cwse1p se1_p vss 18f ; wire, 100 um from the first rank
rse1n en_src se1_n 300
cwse1n se1_n vss 18f ; wire, 100 um from the first rank
rse2p ep_src se2_p 300
cwse2p se2_p vss 18f ; wire, 100 um from the first rank
rse2n en_src se2_n 300
cwse2n se2_n vss 18f ; wire, 100 um from the first rank
rse3p ep_src se3_p 300
cwse3p se3_p vss 18f ; wire, 100 um from the first rank
rse3n en_src se3_n 300
cwse3n se3_n vss 18f ; wire, 100 um from the first rank
xdecs se0_p se0_n se1_p se1_n se2_p se2_n se3_p se3_n pinp_decs pinn_decs ib_dstage vcc vss decim_clock

* whole c2c_clk, held in reset, the slices' clock gates on its outputs
vl_rst rst_src vss 0
rl_rst rst_src rst_n 1k
xclk pinp_clk pinn_clk rst_n ck1g ck250 vcc vdd_supply vss c2c_clk
cg_ck1g ck1g vss 54f
cg_ck250 ck250 vss 59f

* c2c_clk clock input stage
xclks pinp_clks pinn_clks vcc vdd_supply vss c2c_clk_clock

* dmx12_2ma data input with the clock held in each state, 1 GHz square data at the levels of a
* second-rank output, the pins behind 0 V sense sources
vl1 vcc l1 0.15
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 2.7k
vhp_hi hp_hi ckcm 0.15
vhn_hi hn_hi ckcm -0.15
vhp_lo hp_lo ckcm -0.15
vhn_lo hn_lo ckcm 0.15
vdat_p dat_p vcc pulse(0 -0.3 0.25n 30p 30p 470p 1n)
vdat_n dat_n vcc pulse(-0.3 0 0.25n 30p 30p 470p 1n)

iref_hi vcc ib_hi 100u
rdp_hi dat_p dsp_hi 790
rdn_hi dat_n dsn_hi 790
cwdp_hi dsp_hi vss 18f ; wire, 100 um from the second rank
cwdn_hi dsn_hi vss 18f ; wire, 100 um from the second rank
vdp_hi dsp_hi dp_hi 0
vdn_hi dsn_hi dn_hi 0
xdhi dp_hi dn_hi hp_hi hn_hi qhi0_p qhi0_n qhi1_p qhi1_n ib_hi vcc vss dmx12_2ma
cqhi0p qhi0_p vss 22f ; wire and slice input
cqhi0n qhi0_n vss 22f ; wire and slice input
cqhi1p qhi1_p vss 22f ; wire and slice input
cqhi1n qhi1_n vss 22f ; wire and slice input

iref_lo vcc ib_lo 100u
rdp_lo dat_p dsp_lo 790
rdn_lo dat_n dsn_lo 790
cwdp_lo dsp_lo vss 18f ; wire, 100 um from the second rank
cwdn_lo dsn_lo vss 18f ; wire, 100 um from the second rank
vdp_lo dsp_lo dp_lo 0
vdn_lo dsn_lo dn_lo 0
xdlo dp_lo dn_lo hp_lo hn_lo qlo0_p qlo0_n qlo1_p qlo1_n ib_lo vcc vss dmx12_2ma
cqlo0p qlo0_p vss 22f ; wire and slice input
cqlo0n qlo0_n vss 22f ; wire and slice input
cqlo1p qlo1_p vss 22f ; wire and slice input
cqlo1n qlo1_n vss 22f ; wire and slice input

.control
set num_threads=1

* eight whole periods after 20 ns, when the dividers' bias has settled from the ramp
tran 1p 28n 20n 2p
linearize
let w = 2 * pi * 1e9
let co = cos(w * time)
let si = sin(w * time)

* differential admittance at 1 GHz from the fundamentals of vd = v_p - v_n and id = (i_p - i_n) / 2,
* and the charge of each clock edge over the half period about its crossing, less the
* conductance's share
foreach cell dmx dmxs dec decs clk clks
  let vd = v(pinp_$cell) - v(pinn_$cell)
  let id = (i(vsp_$cell) - i(vsn_$cell)) / 2
  let vc = mean(vd * co)
  let vs = mean(vd * si)
  let ic = mean(id * co)
  let is = mean(id * si)
  let g = (ic * vc + is * vs) / (vc * vc + vs * vs)
  let ceff_ff_$cell = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
  let rin_kohm_$cell = 1e-3 / g
  let idc = id - g * vd
  let qsum = 0
  let k = 2
  while k le 7
    meas tran tr when vd=0 rise=$&k
    let t0 = tr - 250e-12
    let t1 = tr + 250e-12
    meas tran qr integ idc from=$&t0 to=$&t1
    meas tran tf when vd=0 fall=$&k
    let t0 = tf - 250e-12
    let t1 = tf + 250e-12
    meas tran qf integ idc from=$&t0 to=$&t1
    let qsum = qsum + qr - qf
    let k = k + 1
  end
  let qedge_fc_$cell = 1e15 * qsum / 12
  meas tran vmax max vd
  meas tran vmin min vd
  let swing_vppd_$cell = vmax - vmin
  let cm_v_$cell = mean(v(pinp_$cell) + v(pinn_$cell)) / 2
  let low = vmin + 0.2 * swing_vppd_$cell
  let high = vmin + 0.8 * swing_vppd_$cell
  meas tran tlow when vd=$&low rise=2
  meas tran thigh when vd=$&high rise=2
  let rise_ps_$cell = 1e12 * (thigh - tlow)
  meas tran thigh when vd=$&high fall=2
  meas tran tlow when vd=$&low fall=2
  let fall_ps_$cell = 1e12 * (tlow - thigh)
  print ceff_ff_$cell rin_kohm_$cell qedge_fc_$cell swing_vppd_$cell cm_v_$cell rise_ps_$cell fall_ps_$cell
end

let ceff_ratio_dmx = ceff_ff_dmxs / ceff_ff_dmx
let qedge_ratio_dmx = qedge_fc_dmxs / qedge_fc_dmx
let ceff_ratio_clk = ceff_ff_clks / ceff_ff_clk
let qedge_ratio_clk = qedge_fc_clks / qedge_fc_clk
let rin_ratio_clk = rin_kohm_clks / rin_kohm_clk
let ceff_ratio_dec = ceff_ff_decs / ceff_ff_dec
let qedge_ratio_dec = qedge_fc_decs / qedge_fc_dec
print ceff_ratio_dmx qedge_ratio_dmx ceff_ratio_dec qedge_ratio_dec ceff_ratio_clk qedge_ratio_clk rin_ratio_clk

* data input, clock held high and low
foreach state hi lo
  let vd = v(dp_$state) - v(dn_$state)
  let id = (i(vdp_$state) - i(vdn_$state)) / 2
  let vc = mean(vd * co)
  let vs = mean(vd * si)
  let ic = mean(id * co)
  let is = mean(id * si)
  let cdata_ff_$state = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
  print cdata_ff_$state
end
let cdata_ff = (cdata_ff_hi + cdata_ff_lo) / 2
print cdata_ff
.endc
.end
