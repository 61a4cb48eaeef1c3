* behavioural cml latch shared by the stand-ins
* transparent while ck_p - ck_n is positive, regenerating otherwise
* the 1 mV offset in hold breaks the symmetry that would keep a divider at rest
.subckt blatch d_p d_n ck_p ck_n q_p q_n vcc vss
bsel sel vss v = 0.5*(1 + tanh((v(ck_p) - v(ck_n))/0.03))
bstate vss x i = 1m*(v(sel)*(0.3*tanh((v(d_p) - v(d_n))/0.04) - v(x)) + (1 - v(sel))*(0.3*tanh((v(x) + 1m)/0.04) - v(x)))
cstate x vss 8f
bp q_p vss v = v(vcc) - 0.15 + v(x)/2
bn q_n vss v = v(vcc) - 0.15 - v(x)/2
.ends blatch
