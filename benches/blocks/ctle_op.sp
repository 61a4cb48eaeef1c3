ctle operating point and device limits, two stages behind rx_term

.include $ROOT/ip/rx_term.sp
.include $ROOT/ip/ctle.sp

vccp vcc 0 {vcc}
vddp vdd 0 {vdd}
iref1 vcc ib1 100u
iref2 vcc ib2 100u

* 0.8 Vppd low-frequency square wave with channel-like edges
vtx_p tx_p 0 dc {vcc-0.5} pulse({vcc-0.9} {vcc-0.1} 0.1n 100p 100p 0.9n 2n)
vtx_n tx_n 0 dc {vcc-0.5} pulse({vcc-0.1} {vcc-0.9} 0.1n 100p 100p 0.9n 2n)
rtx_p tx_p pad_p 50
rtx_n tx_n pad_n 50

* highest boost, all switches on
vb0 c0 0 dc {vdd}
vb1 c1 0 dc {vdd}
vb2 c2 0 dc {vdd}

xterm pad_p pad_n in_p in_n vcc vcc 0 rx_term
xstage1 in_p in_n mid_p mid_n c0 c1 c2 ib1 vcc vdd 0 ctle
xstage2 mid_p mid_n out_p out_n c0 c1 c2 ib2 vcc vdd 0 ctle
cload_p out_p 0 80f
cload_n out_n 0 80f

.option warn=1

.control
set num_threads=1
op
let vce1p = v(mid_p) - v(xstage1.e_p)
let vce1n = v(mid_n) - v(xstage1.e_n)
let vce2p = v(out_p) - v(xstage2.e_p)
let vce2n = v(out_n) - v(xstage2.e_n)
let vbe1 = v(in_p) - v(xstage1.e_p)
let vbe2 = v(mid_p) - v(xstage2.e_p)
let vce_max = vecmax(vce1p)
if vce1n > vce_max
  let vce_max = vce1n
end
if vce2p > vce_max
  let vce_max = vce2p
end
if vce2n > vce_max
  let vce_max = vce2n
end
echo "stage1_vce_v = $&vce1p"
echo "stage2_vce_v = $&vce2p"
echo "stage1_vbe_v = $&vbe1"
echo "stage2_vbe_v = $&vbe2"
echo "vce_max_v = $&vce_max"
let stage1_ma = -i(vccp)
let tail1_vds = @n.xstage1.xmt_p.nsg13_hv_nmos[vds]
let tail1_vdsat = @n.xstage1.xmt_p.nsg13_hv_nmos[vdss]
let tail2_vds = @n.xstage2.xmt_p.nsg13_hv_nmos[vds]
let tail2_vdsat = @n.xstage2.xmt_p.nsg13_hv_nmos[vdss]
let tail1_margin = tail1_vds - tail1_vdsat
let tail2_margin = tail2_vds - tail2_vdsat
echo "stage1_tail_vds_v = $&tail1_vds"
echo "stage1_tail_vdsat_v = $&tail1_vdsat"
echo "stage2_tail_vds_v = $&tail2_vds"
echo "stage2_tail_vdsat_v = $&tail2_vdsat"
let tail1_ma = @n.xstage1.xmt_p.nsg13_hv_nmos[ids]*1e3
let tail2_ma = @n.xstage2.xmt_p.nsg13_hv_nmos[ids]*1e3
echo "stage1_tail_ma = $&tail1_ma"
echo "stage2_tail_ma = $&tail2_ma"
let switch1_vgs = @n.xstage1.xs2.nsg13_lv_nmos[vgs]
let switch1_vds = @n.xstage1.xs2.nsg13_lv_nmos[vds]
echo "stage1_switch_vgs_v = $&switch1_vgs"
echo "stage1_switch_vds_v = $&switch1_vds"
let emitter1 = v(xstage1.e_p)
let emitter2 = v(xstage2.e_p)
echo "stage1_emitter_v = $&emitter1"
echo "stage2_emitter_v = $&emitter2"

tran 2p 4.1n
let vce_tran = vecmax(v(mid_p) - v(xstage1.e_p))
let vce_tran2 = vecmax(v(mid_n) - v(xstage1.e_n))
let vce_tran3 = vecmax(v(out_p) - v(xstage2.e_p))
let vce_tran4 = vecmax(v(out_n) - v(xstage2.e_n))
let vbc_tran1 = vecmax(v(in_p) - v(mid_p))
let vbc_tran2 = vecmax(v(mid_p) - v(out_p))
let swing = vecmax(v(out_p) - v(out_n)) - vecmin(v(out_p) - v(out_n))
echo "tran_stage1_vce_max_v = $&vce_tran $&vce_tran2"
echo "tran_stage2_vce_max_v = $&vce_tran3 $&vce_tran4"
echo "tran_stage1_vbc_max_v = $&vbc_tran1"
echo "tran_stage2_vbc_max_v = $&vbc_tran2"
echo "tran_output_vppd = $&swing"
let gate_p = vecmax(v(xstage1.g2) - v(xstage1.x2_p))
let gate_n = vecmax(v(xstage1.g2) - v(xstage1.x2_n))
let across = vecmax(abs(v(xstage1.x2_p) - v(xstage1.x2_n)))
echo "tran_switch_vgs_max_v = $&gate_p $&gate_n"
echo "tran_switch_vds_max_v = $&across"
.endc

.end
