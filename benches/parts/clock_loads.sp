.subckt dmx12_2ma_clock ck_p ck_n ib vcc vss

* the clock input stage of dmx12_2ma, for the lane runs that cannot carry the third rank whole
* each latch keeps its clock pair, its tail and the half of its data and regeneration pairs that
* conducts with the data held at 1, so that both emitter nodes sit one vbe below vcc and see one
* on device, as in the cell
* the data device's base goes to the latch's own high output, which stands in for the driving
* output at vcc through the same 790 ohm

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; as the cell, sets the five tails

* estimated routes
cwckp ck_p vss 16f ; wire, 90 um of clock trunk to five latches, as the cell
cwckn ck_n vss 16f ; wire, 90 um of clock trunk to five latches, as the cell

* q0 first latch
xrap vcc a_n vss rppd w=1u l=2.78u ; low output, 790 ohm carrying the tail as in the cell
xran vcc a_p vss rppd w=1u l=2.78u ; high output at vcc, drives both bases below
xqad1 a_n a_p ad vss npn13G2 Nx=1 ; on data device, holds ad
xqar1 a_n a_p ar vss npn13G2 Nx=1 ; on regeneration device, holds ar
xqac1 ad ck_p at vss npn13G2 Nx=1 ; clock pair as the cell
xqac2 ar ck_n at vss npn13G2 Nx=1 ; clock pair as the cell
xmat at ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail as the cell

* q0 second latch
xrbp vcc b_n vss rppd w=1u l=2.78u ; low output
xrbn vcc b_p vss rppd w=1u l=2.78u ; high output
xqbd1 b_n b_p bd vss npn13G2 Nx=1 ; on data device, holds bd
xqbr1 b_n b_p br vss npn13G2 Nx=1 ; on regeneration device, holds br
xqbc1 bd ck_n bt vss npn13G2 Nx=1 ; clock pair as the cell
xqbc2 br ck_p bt vss npn13G2 Nx=1 ; clock pair as the cell
xmbt bt ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail as the cell

* q0 output latch
xrcp vcc c_n vss rppd w=1u l=2.78u ; low output
xrcn vcc c_p vss rppd w=1u l=2.78u ; high output
xqcd1 c_n c_p cd vss npn13G2 Nx=1 ; on data device, holds cd
xqcr1 c_n c_p cr vss npn13G2 Nx=1 ; on regeneration device, holds cr
xqcc1 cd ck_p ct vss npn13G2 Nx=1 ; clock pair as the cell
xqcc2 cr ck_n ct vss npn13G2 Nx=1 ; clock pair as the cell
xmct ct ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail as the cell

* q1 master
xrmp vcc m_n vss rppd w=1u l=2.78u ; low output
xrmn vcc m_p vss rppd w=1u l=2.78u ; high output
xqmd1 m_n m_p md vss npn13G2 Nx=1 ; on data device, holds md
xqmr1 m_n m_p mr vss npn13G2 Nx=1 ; on regeneration device, holds mr
xqmc1 md ck_n mt vss npn13G2 Nx=1 ; clock pair as the cell
xqmc2 mr ck_p mt vss npn13G2 Nx=1 ; clock pair as the cell
xmmt mt ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail as the cell

* q1 output latch
xrsp vcc s_n vss rppd w=1u l=2.78u ; low output
xrsn vcc s_p vss rppd w=1u l=2.78u ; high output
xqsd1 s_n s_p sd vss npn13G2 Nx=1 ; on data device, holds sd
xqsr1 s_n s_p sr vss npn13G2 Nx=1 ; on regeneration device, holds sr
xqsc1 sd ck_p st vss npn13G2 Nx=1 ; clock pair as the cell
xqsc2 sr ck_n st vss npn13G2 Nx=1 ; clock pair as the cell
xmst st ib vss vss sg13_lv_nmos w=8.9u l=0.5u ng=2 m=4 ; 0.38 mA tail as the cell

.ends dmx12_2ma_clock

.subckt c2c_clk_clock ck_p ck_n vcc vdd vss

* the clock input stage of c2c_clk: the level-shift dividers and the whole comparator with its
* bias, so that a and b keep their diode loads and the mirror gates on them
* the driver and counter behind o are left out, because o reaches the clock pins only through
* gate-drain overlaps and a 3.4 kohm divider (without the mirror, a diode-only a and b raised
* the clock load by 2 %)
* vcc reaches no device, as in the cell

* level shift
xrtp ck_p g_p vss rhigh w=2u l=4.2u ; divider top as the cell, 3.4 kohm
xrtn ck_n g_n vss rhigh w=2u l=4.2u ; divider top as the cell, 3.4 kohm
xrbp g_p vss vss rhigh w=2u l=6.3u ; divider bottom as the cell, 5.1 kohm
xrbn g_n vss vss rhigh w=2u l=6.3u ; divider bottom as the cell, 5.1 kohm

* bias
xrref vdd nb vss rppd w=0.5u l=57u ; 30 kohm reference as the cell
xmref nb nb vss vss sg13_lv_nmos w=2u l=0.5u ; mirror reference as the cell
xmtail t nb vss vss sg13_lv_nmos w=24u l=0.5u ng=4 ; 240 uA tail as the cell

* comparator
xmina a g_n t vss sg13_lv_nmos w=8u l=0.13u ng=4 ; input pair as the cell
xminb b g_p t vss sg13_lv_nmos w=8u l=0.13u ng=4 ; input pair as the cell
xmlda a a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; diode load, sets a
xmldb b b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; diode load, sets b
xmupa o a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; mirror as the cell, half of the gate load on a
xmupb m b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; mirror as the cell, half of the gate load on b
xmdnm m m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; nmos mirror reference, sets m
xmdno o m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; pulls o down as the cell, o left unloaded

.ends c2c_clk_clock
