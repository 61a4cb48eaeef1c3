* behavioural clock buffer stand-in, l1 in, l2 out
.subckt clkbuf in_p in_n out_p out_n ib vcc vss
blim o vss v = 0.25*tanh((v(in_p) - v(in_n))/0.1)
rpole o p 1k
cpole p vss 6f
bp out_p vss v = v(vcc) - 1.05 + v(p)/2
bn out_n vss v = v(vcc) - 1.05 - v(p)/2
.ends clkbuf
