.subckt clkbuf in_p in_n out_p out_n ib vcc vss

* bias mirror
xm0 ib ib vss vss sg13_hv_nmos w=40u l=1u ng=8    $ 100 uA at 2.5 uA/um, long channel for output resistance
xmt tail ib vss vss sg13_hv_nmos w=960u l=1u ng=192    $ 2.4 mA pair tail, thick oxide because the tail sits near 1.6 V at ff_cold
xmfp out_p ib vss vss sg13_hv_nmos w=440u l=1u ng=88    $ 1.1 mA follower, slews 60 fF at 18 mV/ps
xmfn out_n ib vss vss sg13_hv_nmos w=440u l=1u ng=88    $ 1.1 mA follower

* switching pair
xq1 col_n in_p tail vss npn13G2 Nx=1    $ 1.2 mA a finger at the crossing, near peak ft
xq2 col_p in_n tail vss npn13G2 Nx=1
xr1 vcc col_n vss rppd w=2u l=0.8u    $ 0.35 V swing at 2.5 mA, l1 common mode near vcc - 0.18 V
xr2 vcc col_p vss rppd w=2u l=0.8u

* emitter followers
xq3 vcc col_p out_p vss npn13G2 Nx=1    $ one finger keeps the collector node light
xq4 vcc col_n out_n vss npn13G2 Nx=1

.ends clkbuf
