differential return loss at the pad, rx_term with its ctle

.include $ROOT/ip/rx_term.sp
.include $ROOT/ip/ctle.sp

vccp vcc 0 {vcc}
vddp vdd 0 {vdd}
vttp vcc vtt 0
iref1 vcc ib1 100u
iref2 vcc ib2 100u

* 100 ohm differential port, biased like the transmitter
vport_p port_p 0 dc {vcc-0.5} ac 0.5
vport_n port_n 0 dc {vcc-0.5} ac 0.5 180
rport_p port_p pad_p 50
rport_n port_n pad_n 50

vb0 c0 0 dc 0
vb1 c1 0 dc 0
vb2 c2 0 dc 0

xterm pad_p pad_n term_p term_n vtt vcc 0 rx_term
vsense_p term_p in_p 0
vsense_n term_n in_n 0
xstage1 in_p in_n mid_p mid_n c0 c1 c2 ib1 vcc vdd 0 ctle
xstage2 mid_p mid_n out_p out_n c0 c1 c2 ib2 vcc vdd 0 ctle
cload_p out_p 0 80f
cload_n out_n 0 80f

.control
set num_threads=1
op
let vddv = v(vdd)
set vddlevel = "$&vddv"
set worst = 1000
foreach k 0 1 2 3 4 5 6 7
  let k = $k
  let level0 = (k - 2*floor(k/2))*$vddlevel
  let level1 = (floor(k/2) - 2*floor(k/4))*$vddlevel
  let level2 = floor(k/4)*$vddlevel
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  ac dec 50 10e6 8e9
  let zin = (v(pad_p) - v(pad_n))/((v(port_p) - v(pad_p))/50)
  let rl = -db((zin - 100)/(zin + 100))
  let omega = 2*pi*frequency
  let cpad = imag((v(port_p) - v(pad_p))/50/v(pad_p))/omega*1e15
  let cctle = imag(i(vsense_p)/v(in_p))/omega*1e15
  meas ac rl_min_code{$k}_db min rl
  let last = length(frequency) - 1
  let padcap = cpad[last]
  let ctlecap = cctle[last]
  echo "pad_cap_8g_code{$k}_ff = $&padcap"
  echo "ctle_cin_8g_code{$k}_ff = $&ctlecap"
  let rlmin = vecmin(rl)
  if rlmin < $worst
    set worst = "$&rlmin"
  end
end
echo "rl_min_db = $worst"
.endc

.end
