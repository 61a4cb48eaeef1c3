.subckt dmx12_2ma_clock ck_p ck_n ib vcc vss

* the clock input stage of dmx12_2ma, for the lane runs that cannot carry the second and third ranks whole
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

.subckt decim_clock e0_p e0_n e1_p e1_n e2_p e2_n e3_p e3_n ck_p ck_n ib vcc vss

* the clock input stage of decim, for the lane runs that cannot carry the decimator whole
* each of the seven latches keeps its clock pair, its tail and the half of its data and
* regeneration pairs that conducts with the data held at 1, whose bases go to the latch's own
* high output at vcc through its 750 ohm, as in dmx12_2ma_clock
* the four input filters stay whole, and a sampling latch's data base on f0 and f1 is the
* 4 fF that the cell itself puts on the unused f2 and f3 in its place

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; as the cell, sets the seven tails

* estimated routes
cwckp ck_p vss 12.6f ; wire, 70 um of clock trunk along seven latches, as the cell
cwckn ck_n vss 12.6f ; wire, 70 um of clock trunk along seven latches, as the cell
cwf0p f0_p vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf0n f0_n vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf1p f1_p vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf1n f1_n vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf2p f2_p vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf2n f2_n vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf3p f3_p vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell
cwf3n f3_n vss 4.5f ; wire, 25 um from the filter to the first latch row, as the cell

* input filters as the cell
xrf0p e0_p f0_p vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf0p f0_p vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd0p f0_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, a sampling latch's data base
xrf0n e0_n f0_n vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf0n f0_n vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd0n f0_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, a sampling latch's data base
xrf1p e1_p f1_p vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf1p f1_p vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd1p f1_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, a sampling latch's data base
xrf1n e1_n f1_n vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf1n f1_n vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd1n f1_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, a sampling latch's data base
xrf2p e2_p f2_p vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf2p f2_p vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd2p f2_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, as the cell
xrf2n e2_n f2_n vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf2n f2_n vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd2n f2_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, as the cell
xrf3p e3_p f3_p vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf3p f3_p vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd3p f3_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, as the cell
xrf3n e3_n f3_n vss rppd w=1u l=11.28u ; 2.8 kohm as the cell
xcf3n f3_n vss cap_cmim w=3.65u l=3.65u ; 20 fF as the cell
xcd3n f3_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, as the cell

* o0 sampling latch
xra1p vcc a1_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xra1n vcc a1_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqa1d1 a1_n a1_p a1d vss npn13G2 Nx=1 ; on data device, holds a1d
xqa1r1 a1_n a1_p a1r vss npn13G2 Nx=1 ; on regeneration device, holds a1r
xqa1c1 a1d ck_n a1t vss npn13G2 Nx=1 ; clock pair as the cell
xqa1c2 a1r ck_p a1t vss npn13G2 Nx=1 ; clock pair as the cell
xma1t a1t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o0 second latch
xra2p vcc a2_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xra2n vcc a2_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqa2d1 a2_n a2_p a2d vss npn13G2 Nx=1 ; on data device, holds a2d
xqa2r1 a2_n a2_p a2r vss npn13G2 Nx=1 ; on regeneration device, holds a2r
xqa2c1 a2d ck_p a2t vss npn13G2 Nx=1 ; clock pair as the cell
xqa2c2 a2r ck_n a2t vss npn13G2 Nx=1 ; clock pair as the cell
xma2t a2t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o0 third latch
xra3p vcc a3_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xra3n vcc a3_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqa3d1 a3_n a3_p a3d vss npn13G2 Nx=1 ; on data device, holds a3d
xqa3r1 a3_n a3_p a3r vss npn13G2 Nx=1 ; on regeneration device, holds a3r
xqa3c1 a3d ck_n a3t vss npn13G2 Nx=1 ; clock pair as the cell
xqa3c2 a3r ck_p a3t vss npn13G2 Nx=1 ; clock pair as the cell
xma3t a3t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o0 output latch
xra4p vcc a4_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xra4n vcc a4_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqa4d1 a4_n a4_p a4d vss npn13G2 Nx=1 ; on data device, holds a4d
xqa4r1 a4_n a4_p a4r vss npn13G2 Nx=1 ; on regeneration device, holds a4r
xqa4c1 a4d ck_p a4t vss npn13G2 Nx=1 ; clock pair as the cell
xqa4c2 a4r ck_n a4t vss npn13G2 Nx=1 ; clock pair as the cell
xma4t a4t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o1 sampling latch
xrb1p vcc b1_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xrb1n vcc b1_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqb1d1 b1_n b1_p b1d vss npn13G2 Nx=1 ; on data device, holds b1d
xqb1r1 b1_n b1_p b1r vss npn13G2 Nx=1 ; on regeneration device, holds b1r
xqb1c1 b1d ck_p b1t vss npn13G2 Nx=1 ; clock pair as the cell
xqb1c2 b1r ck_n b1t vss npn13G2 Nx=1 ; clock pair as the cell
xmb1t b1t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o1 second latch
xrb2p vcc b2_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xrb2n vcc b2_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqb2d1 b2_n b2_p b2d vss npn13G2 Nx=1 ; on data device, holds b2d
xqb2r1 b2_n b2_p b2r vss npn13G2 Nx=1 ; on regeneration device, holds b2r
xqb2c1 b2d ck_n b2t vss npn13G2 Nx=1 ; clock pair as the cell
xqb2c2 b2r ck_p b2t vss npn13G2 Nx=1 ; clock pair as the cell
xmb2t b2t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

* o1 output latch
xrb3p vcc b3_n vss rppd w=1u l=2.63u ; low output, 750 ohm carrying the tail as in the cell
xrb3n vcc b3_p vss rppd w=1u l=2.63u ; high output at vcc, drives both bases below
xqb3d1 b3_n b3_p b3d vss npn13G2 Nx=1 ; on data device, holds b3d
xqb3r1 b3_n b3_p b3r vss npn13G2 Nx=1 ; on regeneration device, holds b3r
xqb3c1 b3d ck_p b3t vss npn13G2 Nx=1 ; clock pair as the cell
xqb3c2 b3r ck_n b3t vss npn13G2 Nx=1 ; clock pair as the cell
xmb3t b3t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail as the cell

.ends decim_clock
