* behavioural termination stand-in
.subckt rx_term pad_p pad_n out_p out_n vcc vss
rp pad_p vcc 50
rn pad_n vcc 50
cp pad_p vss 200f
cn pad_n vss 200f
rop pad_p out_p 1
ron pad_n out_n 1
.ends rx_term
