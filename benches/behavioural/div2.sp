* behavioural divide-by-two stand-in with follower-level outputs
.subckt div2 ck_p ck_n qi_p qi_n qq_p qq_n ib vcc vss
xmaster s_n s_p ck_p ck_n m_p m_n vcc vss blatch
xslave m_p m_n ck_n ck_p s_p s_n vcc vss blatch
bip qi_p vss v = v(m_p) - 0.9
bin qi_n vss v = v(m_n) - 0.9
bqp qq_p vss v = v(s_p) - 0.9
bqn qq_n vss v = v(s_n) - 0.9
.ends div2
