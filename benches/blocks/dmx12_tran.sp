dmx12 at 8 Gb/s with a 4 GHz clock

.include $ROOT/ip/dmx12.sp

* supplies and bias
vcc vcc 0 {vcc}
vss vss 0 0
iref vcc ib 100u
irefl0 vcc ibl0 100u
irefl1 vcc ibl1 100u

* L2 clock level from a follower, so it tracks Vbe at every corner
vl1 l1 0 {vcc-0.15}
xqf vcc l1 ckcm vss npn13G2 Nx=2
rcm ckcm vss 330 ; about 4 mA

* 4 GHz clock, 0.4 Vppd, 15 ps edges (20 to 80 %) through 50 ohm a side
* rising crossings fall in the middle of odd bits, falling crossings in the middle of even bits
vckp ckp_src ckcm pulse(-0.1 0.1 175p 25p 25p 100p 250p)
vckn ckcm ckn_src pulse(-0.1 0.1 175p 25p 25p 100p 250p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* PRBS7 data, 8 Gb/s, 0.4 Vppd at L1, 20 ps edges (20 to 80 %) through 50 ohm a side
vdcm dcm 0 {vcc-0.15}
vdp dp_src dcm pwl(0p 0.1 858.35p 0.1 891.65p -0.1 1608.35p -0.1 1641.65p 0.1 1733.35p 0.1 1766.65p -0.1
+ 2358.35p -0.1 2391.65p 0.1 2608.35p 0.1 2641.65p -0.1 3108.35p -0.1 3141.65p 0.1
+ 3233.35p 0.1 3266.65p -0.1 3358.35p -0.1 3391.65p 0.1 3483.35p 0.1 3516.65p -0.1
+ 3858.35p -0.1 3891.65p 0.1 4358.35p 0.1 4391.65p -0.1 4608.35p -0.1 4641.65p 0.1
+ 4733.35p 0.1 4766.65p -0.1 5108.35p -0.1 5141.65p 0.1 5233.35p 0.1 5266.65p -0.1
+ 5358.35p -0.1 5391.65p 0.1 5608.35p 0.1 5641.65p -0.1 5858.35p -0.1 5891.65p 0.1
+ 6233.35p 0.1 6266.65p -0.1 6358.35p -0.1 6391.65p 0.1 6483.35p 0.1 6516.65p -0.1
+ 6608.35p -0.1 6641.65p 0.1 6733.35p 0.1 6766.65p -0.1 6983.35p -0.1 7016.65p 0.1
+ 7608.35p 0.1 7641.65p -0.1 7733.35p -0.1 7766.65p 0.1 7858.35p 0.1 7891.65p -0.1
+ 8358.35p -0.1 8391.65p 0.1 8733.35p 0.1 8766.65p -0.1 9108.35p -0.1 9141.65p 0.1
+ 9233.35p 0.1 9266.65p -0.1 9483.35p -0.1 9516.65p 0.1 9608.35p 0.1 9641.65p -0.1
+ 9858.35p -0.1 9891.65p 0.1 10108.4p 0.1 10141.6p -0.1 10233.4p -0.1 10266.6p 0.1
+ 10483.4p 0.1 10516.6p -0.1 10608.4p -0.1 10641.6p 0.1 10733.4p 0.1 10766.6p -0.1
+ 10858.4p -0.1 10891.6p 0.1 11108.4p 0.1 11141.6p -0.1 11233.4p -0.1 11266.6p 0.1
+ 11733.4p 0.1 11766.6p -0.1 11858.4p -0.1 11891.6p 0.1 12108.4p 0.1 12141.6p -0.1
+ 12483.4p -0.1 12516.6p 0.1 12733.4p 0.1 12766.6p -0.1 12858.4p -0.1 12891.6p 0.1
+ 12983.4p 0.1 13016.6p -0.1 13233.4p -0.1 13266.6p 0.1 13358.4p 0.1 13391.6p -0.1
+ 13483.4p -0.1 13516.6p 0.1 13858.4p 0.1 13891.6p -0.1 13983.4p -0.1 14016.6p 0.1
+ 14358.4p 0.1 14391.6p -0.1 14608.4p -0.1 14641.6p 0.1 14858.4p 0.1 14891.6p -0.1
+ 15108.4p -0.1 15141.6p 0.1 15233.4p 0.1 15266.6p -0.1 15358.4p -0.1 15391.6p 0.1
+ 15483.4p 0.1 15516.6p -0.1 15608.4p -0.1 15641.6p 0.1 15733.4p 0.1 15766.6p -0.1
+ 15858.4p -0.1 15891.6p 0.1 16733.3p 0.1 16766.7p -0.1)
vdn dcm dn_src pwl(0p 0.1 858.35p 0.1 891.65p -0.1 1608.35p -0.1 1641.65p 0.1 1733.35p 0.1 1766.65p -0.1
+ 2358.35p -0.1 2391.65p 0.1 2608.35p 0.1 2641.65p -0.1 3108.35p -0.1 3141.65p 0.1
+ 3233.35p 0.1 3266.65p -0.1 3358.35p -0.1 3391.65p 0.1 3483.35p 0.1 3516.65p -0.1
+ 3858.35p -0.1 3891.65p 0.1 4358.35p 0.1 4391.65p -0.1 4608.35p -0.1 4641.65p 0.1
+ 4733.35p 0.1 4766.65p -0.1 5108.35p -0.1 5141.65p 0.1 5233.35p 0.1 5266.65p -0.1
+ 5358.35p -0.1 5391.65p 0.1 5608.35p 0.1 5641.65p -0.1 5858.35p -0.1 5891.65p 0.1
+ 6233.35p 0.1 6266.65p -0.1 6358.35p -0.1 6391.65p 0.1 6483.35p 0.1 6516.65p -0.1
+ 6608.35p -0.1 6641.65p 0.1 6733.35p 0.1 6766.65p -0.1 6983.35p -0.1 7016.65p 0.1
+ 7608.35p 0.1 7641.65p -0.1 7733.35p -0.1 7766.65p 0.1 7858.35p 0.1 7891.65p -0.1
+ 8358.35p -0.1 8391.65p 0.1 8733.35p 0.1 8766.65p -0.1 9108.35p -0.1 9141.65p 0.1
+ 9233.35p 0.1 9266.65p -0.1 9483.35p -0.1 9516.65p 0.1 9608.35p 0.1 9641.65p -0.1
+ 9858.35p -0.1 9891.65p 0.1 10108.4p 0.1 10141.6p -0.1 10233.4p -0.1 10266.6p 0.1
+ 10483.4p 0.1 10516.6p -0.1 10608.4p -0.1 10641.6p 0.1 10733.4p 0.1 10766.6p -0.1
+ 10858.4p -0.1 10891.6p 0.1 11108.4p 0.1 11141.6p -0.1 11233.4p -0.1 11266.6p 0.1
+ 11733.4p 0.1 11766.6p -0.1 11858.4p -0.1 11891.6p 0.1 12108.4p 0.1 12141.6p -0.1
+ 12483.4p -0.1 12516.6p 0.1 12733.4p 0.1 12766.6p -0.1 12858.4p -0.1 12891.6p 0.1
+ 12983.4p 0.1 13016.6p -0.1 13233.4p -0.1 13266.6p 0.1 13358.4p 0.1 13391.6p -0.1
+ 13483.4p -0.1 13516.6p 0.1 13858.4p 0.1 13891.6p -0.1 13983.4p -0.1 14016.6p 0.1
+ 14358.4p 0.1 14391.6p -0.1 14608.4p -0.1 14641.6p 0.1 14858.4p 0.1 14891.6p -0.1
+ 15108.4p -0.1 15141.6p 0.1 15233.4p 0.1 15266.6p -0.1 15358.4p -0.1 15391.6p 0.1
+ 15483.4p 0.1 15516.6p -0.1 15608.4p -0.1 15641.6p 0.1 15733.4p 0.1 15766.6p -0.1
+ 15858.4p -0.1 15891.6p 0.1 16733.3p 0.1 16766.7p -0.1)
rdp dp_src d_p 50
rdn dn_src d_n 50

vsense vcc vcc_dut 0
xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc_dut vss dmx12

* next-stage dmx12 inputs, clock held in one state
vlckp lck_p ckcm 0.1
vlckn lck_n ckcm -0.1
xload0 q0_p q0_n lck_p lck_n l0a_p l0a_n l0b_p l0b_n ibl0 vcc vss dmx12
xload1 q1_p q1_n lck_p lck_n l1a_p l1a_n l1b_p l1b_n ibl1 vcc vss dmx12
cw0p q0_p 0 20f ; estimated wire load
cw0n q0_n 0 20f ; estimated wire load
cw1p q1_p 0 20f ; estimated wire load
cw1n q1_n 0 20f ; estimated wire load

.option warn=1
.tran 1p 17n

.control
set num_threads=1
run
linearize v(q0_p) v(q0_n) v(q1_p) v(q1_n) vsense#branch
meas tran supply avg vsense#branch from=2n to=17n
let supply_ma = 1000 * supply + 0.1
let q0 = v(q0_p) - v(q0_n)
let q1 = v(q1_p) - v(q1_n)
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0

* pair j is bits 2j and 2j+1, read one half period after the rising edge that delivers them
let errors = 0
let counted = 0
let worst_mv = 1
let j = 4
while j < 67
  let k = (2 * j + 2.5) * 125
  let b0 = pat[2 * j]
  let b1 = pat[2 * j + 1]
  let v0 = q0[k]
  let v1 = q1[k]
  if (v0 > 0) ne (b0 > 0.5)
    let errors = errors + 1
  end
  if (v1 > 0) ne (b1 > 0.5)
    let errors = errors + 1
  end
  if abs(v0) < worst_mv
    let worst_mv = abs(v0)
  end
  if abs(v1) < worst_mv
    let worst_mv = abs(v1)
  end
  let counted = counted + 2
  let j = j + 1
end
let bit_errors = errors
let bits_counted = counted
let min_output_mv = 1000 * worst_mv
print bit_errors bits_counted min_output_mv supply_ma
.endc
.end
