ctle ac response, two stages behind rx_term, every boost code

.include $ROOT/ip/rx_term.sp
.include $ROOT/ip/ctle.sp

* supplies
vccp vccp 0 {vcc}
vcct vccp vcct 0
vcc1 vccp vcc1 0
vcc2 vccp vcc2 0
vddp vdd 0 {vdd}
iref1 vcc1 ib1 100u
iref2 vcc2 ib2 100u

* transmitter, 50 ohm a side, common mode at vcc - 0.25 V on the pads
vtx_p tx_p 0 dc {vcc-0.5} ac 0.5
vtx_n tx_n 0 dc {vcc-0.5} ac 0.5 180
rtx_p tx_p pad_p 50
rtx_n tx_n pad_n 50

* boost code
vb0 c0 0 dc 0
vb1 c1 0 dc 0
vb2 c2 0 dc 0

xterm pad_p pad_n in_p in_n vcct vcct 0 rx_term
xstage1 in_p in_n mid_p mid_n c0 c1 c2 ib1 vcc1 vdd 0 ctle
xstage2 mid_p mid_n out_p out_n c0 c1 c2 ib2 vcc2 vdd 0 ctle

* four sampler data pairs and their 160 um route at 0.18 fF/um
cw_p out_p 0 29f
cw_n out_n 0 29f
xl1_p l1_p out_p t1 0 npn13G2 Nx=2
xl1_n l1_n out_n t1 0 npn13G2 Nx=2
xl2_p l2_p out_p t2 0 npn13G2 Nx=2
xl2_n l2_n out_n t2 0 npn13G2 Nx=2
xl3_p l3_p out_p t3 0 npn13G2 Nx=2
xl3_n l3_n out_n t3 0 npn13G2 Nx=2
xl4_p l4_p out_p t4 0 npn13G2 Nx=2
xl4_n l4_n out_n t4 0 npn13G2 Nx=2
rl1_p vccp l1_p 80
rl1_n vccp l1_n 80
rl2_p vccp l2_p 80
rl2_n vccp l2_n 80
rl3_p vccp l3_p 80
rl3_n vccp l3_n 80
rl4_p vccp l4_p 80
rl4_n vccp l4_n 80
it1 t1 0 2.5m
it2 t2 0 2.5m
it3 t3 0 2.5m
it4 t4 0 2.5m

.option warn=1

.control
set num_threads=1
op
let stage1_ma = -i(vcc1)*1e3
let stage2_ma = -i(vcc2)*1e3
let input_cm_v = (v(in_p)+v(in_n))/2
let output_cm_v = (v(out_p)+v(out_n))/2
echo "stage1_supply_ma = $&stage1_ma"
echo "stage2_supply_ma = $&stage2_ma"
echo "stage1_input_cm_v = $&input_cm_v"
echo "stage2_output_cm_v = $&output_cm_v"
let vddv = v(vdd)
set vddlevel = "$&vddv"
foreach k 0 1 2 3 4 5 6 7
  let k = $k
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4)
  let level0 = bit0*$vddlevel
  let level1 = bit1*$vddlevel
  let level2 = bit2*$vddlevel
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  ac dec 40 10e6 200e9
  let pad = v(pad_p) - v(pad_n)
  let both = db(v(out_p) - v(out_n)) - db(pad)
  let first = db(v(mid_p) - v(mid_n)) - db(pad)
  let bothdc = both[0]
  let firstdc = first[0]
  let bothpk = both - bothdc
  let firstpk = first - firstdc
  let bothbw = both - bothdc + 3
  meas ac dc_gain_code{$k}_db find both at=10e6
  meas ac gain_8g_code{$k}_db find both at=8e9
  meas ac peaking_8g_code{$k}_db find bothpk at=8e9
  meas ac peak_code{$k}_db max bothpk
  meas ac stage1_dc_gain_code{$k}_db find first at=10e6
  meas ac stage1_peaking_8g_code{$k}_db find firstpk at=8e9
  meas ac bw_3db_code{$k}_hz when bothbw=0 fall=last
end
.endc

.end
