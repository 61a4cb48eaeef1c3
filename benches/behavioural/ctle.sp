* behavioural ctle stand-in: one zero, two poles, limiting output
.subckt ctle in_p in_n out_p out_n b0 b1 b2 ib vcc vdd vss
bcode code vss v = 0.5*(1 + tanh((v(b0) - 0.6)/0.05)) + 2*0.5*(1 + tanh((v(b1) - 0.6)/0.05)) + 4*0.5*(1 + tanh((v(b2) - 0.6)/0.05))
bdiff d vss v = v(in_p) - v(in_n)
rhp d h 1k
chp h vss 20f
bsum s vss v = v(d) + (0.25 + 0.22*v(code))*(v(d) - v(h))
rpole s p 1k
cpole p vss 8f
blim o vss v = 0.3*tanh(v(p)/0.3)
bp out_p vss v = v(vcc) - 0.15 + v(o)/2
bn out_n vss v = v(vcc) - 0.15 - v(o)/2
.ends ctle
