.subckt dmx12_2ma d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc vss

* q0 takes the bit present at the falling edge of ck and q1 the bit at the next rising edge,
* and both outputs change together just after that rising edge

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 100 uA unit, knee near 0.2 V against 0.44 V of tail Vds at ss_cold

* estimated routes
* the q0 latches sit in one row and the q1 latches in the next, with the clock trunk between them
cwckp ck_p vss 16f ; wire, 90 um of clock trunk to five latches
cwckn ck_n vss 16f ; wire, 90 um of clock trunk to five latches
cwdp d_p vss 5f ; wire, 30 um of data to the first q0 and q1 latches
cwdn d_n vss 5f ; wire, 30 um of data to the first q0 and q1 latches

* q0 first latch, tracks while ck is high
xrap vcc a_n vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xran vcc a_p vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xqad1 a_n d_p ad vss npn13G2 Nx=1 ; smallest device, ample fT at 0.38 mA for a 2 GHz clock
xqad2 a_p d_n ad vss npn13G2 Nx=1 ; smallest device
xqar1 a_n a_p ar vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqar2 a_p a_n ar vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqac1 ad ck_p at vss npn13G2 Nx=1 ; smallest device
xqac2 ar ck_n at vss npn13G2 Nx=1 ; smallest device
xmat at ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail, 3.56 units because its Vds of 0.7 V adds 9 %

* q0 second latch, tracks while ck is low
xrbp vcc b_n vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xrbn vcc b_p vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xqbd1 b_n a_p bd vss npn13G2 Nx=1 ; smallest device
xqbd2 b_p a_n bd vss npn13G2 Nx=1 ; smallest device
xqbr1 b_n b_p br vss npn13G2 Nx=1 ; smallest device
xqbr2 b_p b_n br vss npn13G2 Nx=1 ; smallest device
xqbc1 bd ck_n bt vss npn13G2 Nx=1 ; smallest device
xqbc2 br ck_p bt vss npn13G2 Nx=1 ; smallest device
xmbt bt ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail

* q0 output latch, tracks while ck is high
xrcp vcc q0_n vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xrcn vcc q0_p vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xqcd1 q0_n b_p cd vss npn13G2 Nx=1 ; smallest device
xqcd2 q0_p b_n cd vss npn13G2 Nx=1 ; smallest device
xqcr1 q0_n q0_p cr vss npn13G2 Nx=1 ; smallest device
xqcr2 q0_p q0_n cr vss npn13G2 Nx=1 ; smallest device
xqcc1 cd ck_p ct vss npn13G2 Nx=1 ; smallest device
xqcc2 cr ck_n ct vss npn13G2 Nx=1 ; smallest device
xmct ct ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail

* q1 master, tracks while ck is low
xrmp vcc m_n vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xrmn vcc m_p vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xqmd1 m_n d_p md vss npn13G2 Nx=1 ; smallest device
xqmd2 m_p d_n md vss npn13G2 Nx=1 ; smallest device
xqmr1 m_n m_p mr vss npn13G2 Nx=1 ; smallest device
xqmr2 m_p m_n mr vss npn13G2 Nx=1 ; smallest device
xqmc1 md ck_n mt vss npn13G2 Nx=1 ; smallest device
xqmc2 mr ck_p mt vss npn13G2 Nx=1 ; smallest device
xmmt mt ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail

* q1 output latch, tracks while ck is high
xrsp vcc q1_n vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xrsn vcc q1_p vss rppd w=1u l=2.78u ; 790 ohm, 0.3 V swing at 0.38 mA
xqsd1 q1_n m_p sd vss npn13G2 Nx=1 ; smallest device
xqsd2 q1_p m_n sd vss npn13G2 Nx=1 ; smallest device
xqsr1 q1_n q1_p sr vss npn13G2 Nx=1 ; smallest device
xqsr2 q1_p q1_n sr vss npn13G2 Nx=1 ; smallest device
xqsc1 sd ck_p st vss npn13G2 Nx=1 ; smallest device
xqsc2 sr ck_n st vss npn13G2 Nx=1 ; smallest device
xmst st ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail

.ends dmx12_2ma
