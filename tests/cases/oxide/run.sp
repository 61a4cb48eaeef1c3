* oxide case at tt
.include kit.spice
.include cells.spice
vss vss 0 0
xdut d g s b c bb e vss wrapper
xside d2 g2 s2 b2 c2 bb2 e2 vss pair
xqf vcc l1 cm vss npn13G2 Nx=2
.tran 10p 2n
.control
run
.endc
.end
