* behavioural master-slave sampler stand-in, rising-edge
.subckt sampler d_p d_n ck_p ck_n q_p q_n ib vcc vss
xmaster d_p d_n ck_n ck_p m_p m_n vcc vss blatch
xslave m_p m_n ck_p ck_n q_p q_n vcc vss blatch
.ends sampler
