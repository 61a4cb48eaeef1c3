.subckt div2 ck_p ck_n qi_p qi_n qq_p qq_n ib vcc vss

* bias mirror
xm0 ib ib vss vss sg13_hv_nmos w=40u l=1u ng=8    $ 100 uA at 2.5 uA/um, long channel for output resistance
xmm mtail ib vss vss sg13_hv_nmos w=320u l=1u ng=64    $ 0.8 mA master tail, low density keeps it saturated near 0.4 V at ss_cold
xms stail ib vss vss sg13_hv_nmos w=320u l=1u ng=64    $ 0.8 mA slave tail
xmf1 qi_p ib vss vss sg13_hv_nmos w=240u l=1u ng=48    $ 0.6 mA follower, thick oxide because the output sits near 1.7 V at ff_cold
xmf2 qi_n ib vss vss sg13_hv_nmos w=240u l=1u ng=48    $ 0.6 mA follower
xmf3 qq_p ib vss vss sg13_hv_nmos w=240u l=1u ng=48    $ 0.6 mA follower
xmf4 qq_n ib vss vss sg13_hv_nmos w=240u l=1u ng=48    $ 0.6 mA follower

* master, transparent while ck_p is high, takes the inverted slave state
xq1 m_trk ck_p mtail vss npn13G2 Nx=1    $ 0.8 mA, one finger near peak ft
xq2 m_hld ck_n mtail vss npn13G2 Nx=1
xq3 m_n s_n m_trk vss npn13G2 Nx=1
xq4 m_p s_p m_trk vss npn13G2 Nx=1
xq5 m_n m_p m_hld vss npn13G2 Nx=1
xq6 m_p m_n m_hld vss npn13G2 Nx=1
xr1 vcc m_p vss rppd w=1u l=1.2u    $ 380 ohm gives 0.3 V at 0.8 mA
xr2 vcc m_n vss rppd w=1u l=1.2u

* slave, transparent while ck_n is high
xq7 s_trk ck_n stail vss npn13G2 Nx=1
xq8 s_hld ck_p stail vss npn13G2 Nx=1
xq9 s_n m_p s_trk vss npn13G2 Nx=1
xq10 s_p m_n s_trk vss npn13G2 Nx=1
xq11 s_n s_p s_hld vss npn13G2 Nx=1
xq12 s_p s_n s_hld vss npn13G2 Nx=1
xr3 vcc s_p vss rppd w=1u l=1.2u
xr4 vcc s_n vss rppd w=1u l=1.2u

* output followers
xq13 vcc m_p qi_p vss npn13G2 Nx=1
xq14 vcc m_n qi_n vss npn13G2 Nx=1
xq15 vcc s_p qq_p vss npn13G2 Nx=1
xq16 vcc s_n qq_n vss npn13G2 Nx=1

.ends div2
