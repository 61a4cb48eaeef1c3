* cells of a bench with one cell under test and one beside it
.subckt pair d g s b c bb e vss
rt t s 1
xm1 d g t b sg13_lv_nmos w=1u l=0.13u
xm2 d g s b sg13_hv_nmos w=1u l=0.45u
xq1 c bb e vss npn13G2 Nx=1
.ends pair
.subckt wrapper d g s b c bb e vss
rload d vss 10k
xin d g s b c bb e vss pair
.ends wrapper
.subckt resistors a b
r1 a b 1k
.ends resistors
