.subckt sampler d_p d_n ck_p ck_n q_p q_n ib vcc vss

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 100 uA unit, low overdrive for 0.3 V of tail headroom at ss_cold

* master, tracks while ck is low
xrmp vcc mq_n vss rppd w=2u l=0.665u ; 120 ohm, 0.3 V swing at 2.5 mA
xrmn vcc mq_p vss rppd w=2u l=0.665u ; 120 ohm, 0.3 V swing at 2.5 mA
* four single-finger instances a side, because the kit draws 10 % area mismatch per instance
* and four average it down to 5 % (about 5.4 mV at 3 sigma at 27 C from this pair alone)
xqdp1 mq_n d_p md vss npn13G2 Nx=1
xqdp2 mq_n d_p md vss npn13G2 Nx=1
xqdp3 mq_n d_p md vss npn13G2 Nx=1
xqdp4 mq_n d_p md vss npn13G2 Nx=1
xqdn1 mq_p d_n md vss npn13G2 Nx=1
xqdn2 mq_p d_n md vss npn13G2 Nx=1
xqdn3 mq_p d_n md vss npn13G2 Nx=1
xqdn4 mq_p d_n md vss npn13G2 Nx=1
* two single-finger instances a side for the regeneration pair too, because one instance a
* side gave the largest share of the offset (2.7 mV sigma of 3.9 mV); two average the kit's
* per-instance area error down by the square root of two at 1.25 mA each
xqmr1a mq_n mq_p mr vss npn13G2 Nx=1
xqmr1b mq_n mq_p mr vss npn13G2 Nx=1
xqmr2a mq_p mq_n mr vss npn13G2 Nx=1
xqmr2b mq_p mq_n mr vss npn13G2 Nx=1
xqmc1 md ck_n mt vss npn13G2 Nx=1 ; 2.5 mA, peak fT, light clock load
xqmc2 mr ck_p mt vss npn13G2 Nx=1 ; 2.5 mA, peak fT, light clock load
xmmt mt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=25 ; 2.5 mA tail, saturated above 0.2 V

* slave, tracks while ck is high
xrsp vcc q_n vss rppd w=2u l=0.665u ; 120 ohm, 0.3 V swing at 2.5 mA
xrsn vcc q_p vss rppd w=2u l=0.665u ; 120 ohm, 0.3 V swing at 2.5 mA
xqsd1 q_n mq_p sd vss npn13G2 Nx=1 ; 2.5 mA, peak fT
xqsd2 q_p mq_n sd vss npn13G2 Nx=1 ; 2.5 mA, peak fT
xqsr1 q_n q_p sr vss npn13G2 Nx=1 ; 2.5 mA, peak fT
xqsr2 q_p q_n sr vss npn13G2 Nx=1 ; 2.5 mA, peak fT
xqsc1 sd ck_p st vss npn13G2 Nx=1 ; 2.5 mA, peak fT, light clock load
xqsc2 sr ck_n st vss npn13G2 Nx=1 ; 2.5 mA, peak fT, light clock load
xmst st ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=25 ; 2.5 mA tail, saturated above 0.2 V

.ends sampler
