* behavioural 1:2 demux stand-in
* q1 takes the bit at the rising clock edge, q0 the bit at the falling edge before it
.subckt dmx12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc vss
xa1 d_p d_n ck_p ck_n a1_p a1_n vcc vss blatch
xa2 a1_p a1_n ck_n ck_p a2_p a2_n vcc vss blatch
xa3 a2_p a2_n ck_p ck_n q0_p q0_n vcc vss blatch
xb1 d_p d_n ck_n ck_p b1_p b1_n vcc vss blatch
xb2 b1_p b1_n ck_p ck_n q1_p q1_n vcc vss blatch
.ends dmx12
