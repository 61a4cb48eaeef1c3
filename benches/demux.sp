dmx12_2ma at 4 Gb/s with a 2 GHz clock, PRBS7 from a dmx12 output, next stages on both outputs and slice inputs behind them

.include $ROOT/ip/dmx12_2ma.sp
.include $ROOT/benches/parts/div2_clock.sp

* supplies and bias
vcc vcc 0 {vcc}
vss vss 0 0
* the cell's reference is drawn through its sense source, so power_mw includes it
vsense vcc vcc_dut 0
iref vcc_dut ib 100u
irefl0 vcc ibl0 100u
irefl1 vcc ibl1 100u

* clock level from an emitter follower, as at the divider outputs
vl1 l1 0 {vcc-0.15}
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 330 ; about 4 mA

* 2 GHz clock with ck2g's edges and swing at this corner (benches/parts/div2_clock.sp) through
* 50 ohm a side; falling crossings fall in the middle of even bits and rising crossings in the
* middle of odd bits
xck ckp_src ckn_src ckcm ck2g_clock period=500p cross=375p
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
cwckp ck_p vss 18f ; 2 GHz clock route, 100 um
cwckn ck_n vss 18f ; 2 GHz clock route, 100 um

* PRBS7 at 4 Gb/s from a dmx12 output, 300 ohm a side to vcc and vcc - 0.3 V, 20 ps edges (20 to 80 %)
vdp dp_src vcc pwl(0.00p 0 1733.33p 0 1766.67p -0.3 3233.33p -0.3 3266.67p 0 3483.33p 0
+ 3516.67p -0.3 4733.33p -0.3 4766.67p 0 5233.33p 0 5266.67p -0.3 6233.33p -0.3
+ 6266.67p 0 6483.33p 0 6516.67p -0.3 6733.33p -0.3 6766.67p 0 6983.33p 0
+ 7016.67p -0.3 7733.33p -0.3 7766.67p 0 8733.33p 0 8766.67p -0.3 9233.33p -0.3
+ 9266.67p 0 9483.33p 0 9516.67p -0.3 10233.33p -0.3 10266.67p 0 10483.33p 0
+ 10516.67p -0.3 10733.33p -0.3 10766.67p 0 11233.33p 0 11266.67p -0.3 11733.33p -0.3
+ 11766.67p 0 12483.33p 0 12516.67p -0.3 12733.33p -0.3 12766.67p 0 12983.33p 0
+ 13016.67p -0.3 13233.33p -0.3 13266.67p 0 13483.33p 0 13516.67p -0.3 13983.33p -0.3
+ 14016.67p 0 15233.33p 0 15266.67p -0.3 15483.33p -0.3 15516.67p 0 15733.33p 0
+ 15766.67p -0.3 16733.33p -0.3 16766.67p 0 17483.33p 0 17516.67p -0.3 18233.33p -0.3
+ 18266.67p 0 18483.33p 0 18516.67p -0.3 18983.33p -0.3 19016.67p 0 19233.33p 0
+ 19266.67p -0.3 19733.33p -0.3 19766.67p 0 20233.33p 0 20266.67p -0.3 20483.33p -0.3
+ 20516.67p 0)
vdn dn_src vcc pwl(0.00p -0.3 1733.33p -0.3 1766.67p 0 3233.33p 0 3266.67p -0.3 3483.33p -0.3
+ 3516.67p 0 4733.33p 0 4766.67p -0.3 5233.33p -0.3 5266.67p 0 6233.33p 0
+ 6266.67p -0.3 6483.33p -0.3 6516.67p 0 6733.33p 0 6766.67p -0.3 6983.33p -0.3
+ 7016.67p 0 7733.33p 0 7766.67p -0.3 8733.33p -0.3 8766.67p 0 9233.33p 0
+ 9266.67p -0.3 9483.33p -0.3 9516.67p 0 10233.33p 0 10266.67p -0.3 10483.33p -0.3
+ 10516.67p 0 10733.33p 0 10766.67p -0.3 11233.33p -0.3 11266.67p 0 11733.33p 0
+ 11766.67p -0.3 12483.33p -0.3 12516.67p 0 12733.33p 0 12766.67p -0.3 12983.33p -0.3
+ 13016.67p 0 13233.33p 0 13266.67p -0.3 13483.33p -0.3 13516.67p 0 13983.33p 0
+ 14016.67p -0.3 15233.33p -0.3 15266.67p 0 15483.33p 0 15516.67p -0.3 15733.33p -0.3
+ 15766.67p 0 16733.33p 0 16766.67p -0.3 17483.33p -0.3 17516.67p 0 18233.33p 0
+ 18266.67p -0.3 18483.33p -0.3 18516.67p 0 18983.33p 0 19016.67p -0.3 19233.33p -0.3
+ 19266.67p 0 19733.33p 0 19766.67p -0.3 20233.33p -0.3 20266.67p 0 20483.33p 0
+ 20516.67p -0.3)
rdp dp_src d_p 300
rdn dn_src d_n 300
cwdp d_p vss 18f ; 4 Gb/s route from the dmx12, 100 um
cwdn d_n vss 18f ; 4 Gb/s route from the dmx12, 100 um

xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc_dut vss dmx12_2ma

* next-stage dmx12_2ma inputs, clock held in one state
vlckp lck_p ckcm 0.1
vlckn lck_n ckcm -0.1
xload0 q0_p q0_n lck_p lck_n l0a_p l0a_n l0b_p l0b_n ibl0 vcc vss dmx12_2ma
xload1 q1_p q1_n lck_p lck_n l1a_p l1a_n l1b_p l1b_n ibl1 vcc vss dmx12_2ma
cw0p q0_p vss 27f ; 2 Gb/s route to the next cell, 150 um
cw0n q0_n vss 27f ; 2 Gb/s route to the next cell, 150 um
cw1p q1_p vss 27f ; 2 Gb/s route to the next cell, 150 um
cw1n q1_n vss 27f ; 2 Gb/s route to the next cell, 150 um

* the load cells drive CML-to-CMOS slices, as the second rank does; each slice input is one
* follower base, so the slices stand as 4 fF a pin
cs0ap l0a_p vss 4f
cs0an l0a_n vss 4f
cs0bp l0b_p vss 4f
cs0bn l0b_n vss 4f
cs1ap l1a_p vss 4f
cs1an l1a_n vss 4f
cs1bp l1b_p vss 4f
cs1bn l1b_n vss 4f

* every latch starts decided, because Newton's method from zero fails on the balanced states
.nodeset v(xdut.a_p)={vcc} v(xdut.a_n)={vcc-0.3} v(xdut.b_p)={vcc} v(xdut.b_n)={vcc-0.3} v(q0_p)={vcc} v(q0_n)={vcc-0.3}
.nodeset v(xdut.m_p)={vcc} v(xdut.m_n)={vcc-0.3} v(q1_p)={vcc} v(q1_n)={vcc-0.3}
.nodeset v(xload0.a_p)={vcc} v(xload0.a_n)={vcc-0.3} v(xload0.b_p)={vcc} v(xload0.b_n)={vcc-0.3} v(l0a_p)={vcc} v(l0a_n)={vcc-0.3}
.nodeset v(xload0.m_p)={vcc} v(xload0.m_n)={vcc-0.3} v(l0b_p)={vcc} v(l0b_n)={vcc-0.3}
.nodeset v(xload1.a_p)={vcc} v(xload1.a_n)={vcc-0.3} v(xload1.b_p)={vcc} v(xload1.b_n)={vcc-0.3} v(l1a_p)={vcc} v(l1a_n)={vcc-0.3}
.nodeset v(xload1.m_p)={vcc} v(xload1.m_n)={vcc-0.3} v(l1b_p)={vcc} v(l1b_n)={vcc-0.3}

.option warn=1
.tran 1p 20.4n 0 5p

.control
set num_threads=1
let valid = 0
run

* nodes of the cell under test for benches/oxide.py, which runs after the deck
set filetype=binary
* begin nodes generated by benches/parts/oxide_nodes.py
write oxide.raw v(ck_n) v(ck_p) v(d_n) v(d_p) v(ib) v(q0_n) v(q0_p) v(q1_n) v(q1_p) v(vss)
+ v(xdut.a_n) v(xdut.a_p) v(xdut.ad) v(xdut.ar) v(xdut.at) v(xdut.b_n) v(xdut.b_p)
+ v(xdut.bd) v(xdut.br) v(xdut.bt) v(xdut.cd) v(xdut.cr) v(xdut.ct) v(xdut.m_n)
+ v(xdut.m_p) v(xdut.md) v(xdut.mr) v(xdut.mt) v(xdut.sd) v(xdut.sr) v(xdut.st)
* end nodes

* counted window, pairs 4 to 39 (bits 8 to 79), rising clock edges at 500 j + 375 ps
meas tran supply avg i(vsense) from=2.375n to=20.375n
meas tran supply_v avg v(vcc_dut) from=2.375n to=20.375n
let power_mw = 1000 * supply * supply_v
let valid = power_mw gt 0

print power_mw

linearize v(q0_p) v(q0_n) v(q1_p) v(q1_n) v(ck_p) v(ck_n)
let q0 = v(q0_p) - v(q0_n)
let q1 = v(q1_p) - v(q1_n)
let ck = v(ck_p) - v(ck_n)
let valid = valid and (length(q0) gt 20000) and (length(q1) gt 20000) and (length(ck) gt 20000)
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1

* clock crossing at the cell pins and output crossings, indices in ps
let first = 4
let last = 39
let edge = vector(last + 1)
let delay_sum = 0
let transitions = 0
let missing = 0
let j = first
while j le last
  let i = 500 * j + 325
  let stop = i + 100
  while (ck[i + 1] lt 0) and (i lt stop)
    let i = i + 1
  end
  if i ge stop
    let missing = missing + 1
  end
  let edge[j] = i + ck[i] / (ck[i] - ck[i + 1])
  let start = i

  let new = pat[2 * j]
  if new ne pat[2 * j - 2]
    let i = start
    let stop = start + 250
    while ((q0[i + 1] gt 0) ne (new gt 0.5)) and (i lt stop)
      let i = i + 1
    end
    if i ge stop
      let missing = missing + 1
    else
      let delay_sum = delay_sum + i + q0[i] / (q0[i] - q0[i + 1]) - edge[j]
      let transitions = transitions + 1
    end
  end

  let new = pat[2 * j + 1]
  if new ne pat[2 * j - 1]
    let i = start
    let stop = start + 250
    while ((q1[i + 1] gt 0) ne (new gt 0.5)) and (i lt stop)
      let i = i + 1
    end
    if i ge stop
      let missing = missing + 1
    else
      let delay_sum = delay_sum + i + q1[i] / (q1[i] - q1[i + 1]) - edge[j]
      let transitions = transitions + 1
    end
  end
  let j = j + 1
end

* each output bit read at its middle, half a clock period after the crossing
let errors = 0
let counted = 0
let worst_mv = 1000
let delay_ps = delay_sum / (transitions + (transitions lt 1))
let j = first
while j le last
  let k = floor(edge[j] + 250 + delay_ps)
  let v0 = q0[k]
  let v1 = q1[k]
  if (v0 gt 0) ne (pat[2 * j] gt 0.5)
    let errors = errors + 1
  end
  if (v1 gt 0) ne (pat[2 * j + 1] gt 0.5)
    let errors = errors + 1
  end
  if 1000 * abs(v0) lt worst_mv
    let worst_mv = 1000 * abs(v0)
  end
  if 1000 * abs(v1) lt worst_mv
    let worst_mv = 1000 * abs(v1)
  end
  let counted = counted + 2
  let j = j + 1
end

let bit_errors = errors
let bits_counted = counted
let min_output_mv = worst_mv
let output_transitions = transitions
if (valid eq 0) or (missing gt 0) or (transitions lt 1)
  echo "demux_check = fail, the run, a clock edge or an output transition is missing"
  let bit_errors = 999
  print bit_errors bits_counted output_transitions min_output_mv
else
  print bit_errors bits_counted delay_ps output_transitions min_output_mv
end
.endc
.end
