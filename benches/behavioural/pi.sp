* behavioural interpolator stand-in with the product's code map
.subckt pi i_p i_n q_p q_n quad0 quad1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 out_p out_n ib vcc vdd vss
bcount n vss v = 0.5*(1 + tanh((v(w0) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w1) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w2) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w3) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w4) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w5) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w6) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w7) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w8) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w9) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w10) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w11) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w12) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w13) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w14) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w15) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w16) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w17) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w18) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w19) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w20) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w21) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w22) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w23) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w24) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w25) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w26) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w27) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w28) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w29) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w30) - 0.6)/0.05)) + 0.5*(1 + tanh((v(w31) - 0.6)/0.05))
bsi si vss v = 1 - 2*0.5*(1 + tanh((v(quad0) - 0.6)/0.05))
bsq sq vss v = 1 - 2*0.5*(1 + tanh((v(quad1) - 0.6)/0.05))
bmix m vss v = (v(si)*(32 - v(n))*(v(i_p) - v(i_n)) + v(sq)*v(n)*(v(q_p) - v(q_n)))/32
rpole m p 1k
cpole p vss 10f
blim o vss v = 0.3*tanh(v(p)/0.1)
bp out_p vss v = v(vcc) - 0.15 + v(o)/2
bn out_n vss v = v(vcc) - 0.15 - v(o)/2
.ends pi
