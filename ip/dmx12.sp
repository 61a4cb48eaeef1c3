.subckt dmx12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n ib vcc vss

* q0 takes the bit present at the falling edge of ck and q1 the bit at the next rising edge,
* and both outputs change together just after that rising edge

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 100 uA unit, low overdrive for 0.3 V of tail headroom at ss_cold

* q0 first latch, tracks while ck is high
xrap vcc a_n vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xran vcc a_p vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xqad1 a_n d_p ad vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqad2 a_p d_n ad vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqar1 a_n a_p ar vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqar2 a_p a_n ar vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqac1 ad ck_p at vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqac2 ar ck_n at vss npn13G2 Nx=1 ; 1 mA, near peak fT
xmat at ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail

* q0 second latch, tracks while ck is low
xrbp vcc b_n vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xrbn vcc b_p vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xqbd1 b_n a_p bd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqbd2 b_p a_n bd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqbr1 b_n b_p br vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqbr2 b_p b_n br vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqbc1 bd ck_n bt vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqbc2 br ck_p bt vss npn13G2 Nx=1 ; 1 mA, near peak fT
xmbt bt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail

* q0 output latch, tracks while ck is high
xrcp vcc q0_n vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xrcn vcc q0_p vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xqcd1 q0_n b_p cd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqcd2 q0_p b_n cd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqcr1 q0_n q0_p cr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqcr2 q0_p q0_n cr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqcc1 cd ck_p ct vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqcc2 cr ck_n ct vss npn13G2 Nx=1 ; 1 mA, near peak fT
xmct ct ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail

* q1 master, tracks while ck is low
xrmp vcc m_n vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xrmn vcc m_p vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xqmd1 m_n d_p md vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqmd2 m_p d_n md vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqmr1 m_n m_p mr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqmr2 m_p m_n mr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqmc1 md ck_n mt vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqmc2 mr ck_p mt vss npn13G2 Nx=1 ; 1 mA, near peak fT
xmmt mt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail

* q1 output latch, tracks while ck is high
xrsp vcc q1_n vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xrsn vcc q1_p vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V swing at 1 mA
xqsd1 q1_n m_p sd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqsd2 q1_p m_n sd vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqsr1 q1_n q1_p sr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqsr2 q1_p q1_n sr vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqsc1 sd ck_p st vss npn13G2 Nx=1 ; 1 mA, near peak fT
xqsc2 sr ck_n st vss npn13G2 Nx=1 ; 1 mA, near peak fT
xmst st ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail

.ends dmx12
