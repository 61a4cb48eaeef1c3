.subckt c2c_clk ck_p ck_n rst_n ck1g ck250 vcc vdd vss

* level shift
* the clock already sits one vbe below the cml levels, behind the divider's followers, so a
* divider by 0.6 alone brings it to the slices' comparator levels
* the divider draws about 0.18 mA a side from those followers, and its low source resistance
* keeps the comparator's input pole near 5 GHz
xrtp ck_p g_p vss rhigh w=2u l=4.2u ; divider top, 3.4 kohm
xrtn ck_n g_n vss rhigh w=2u l=4.2u ; divider top, 3.4 kohm
xrbp g_p vss vss rhigh w=2u l=6.3u ; divider bottom, 5.1 kohm, ratio 0.6
xrbn g_n vss vss rhigh w=2u l=6.3u ; divider bottom, 5.1 kohm, ratio 0.6

* bias
xrref vdd nb vss rppd w=0.5u l=57u ; 30 kohm, about 20 uA, rppd for its low temperature drift
xmref nb nb vss vss sg13_lv_nmos w=2u l=0.5u ; mirror reference, long for output resistance
xmtail t nb vss vss sg13_lv_nmos w=24u l=0.5u ng=4 ; 240 uA tail, twelve times the reference

* comparator, o is high while ck_p is low
xmina a g_n t vss sg13_lv_nmos w=8u l=0.13u ng=4 ; wide for a low vgs at ss_cold
xminb b g_p t vss sg13_lv_nmos w=8u l=0.13u ng=4 ; wide for a low vgs at ss_cold
xmlda a a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; diode load, wide to keep its drop small
xmldb b b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; diode load, wide to keep its drop small
xmupa o a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 1:1 mirror, pulls o up while ck_n is high
xmupb m b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 1:1 mirror into the nmos mirror
xmdnm m m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; nmos mirror reference
xmdno o m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; pulls o down while ck_p is high

* ck1g driver
xmc1n c1 o vss vss sg13_lv_nmos w=1u l=0.13u ; small, o is a weak node
xmc1p c1 o vdd vdd sg13_lv_pmos w=2u l=0.13u ; small, o is a weak node
xmc2n c2 c1 vss vss sg13_lv_nmos w=3u l=0.13u ; fan-out of four
xmc2p c2 c1 vdd vdd sg13_lv_pmos w=6u l=0.13u ; fan-out of four
xmc3n ck1g c2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 50 ps edges into the route and 18 slices
xmc3p ck1g c2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; 50 ps edges into the route and 18 slices

* counter clock
* the counter is clocked from c1, ahead of the driver, and moves on the falling edge of ck1g with
* the slices' shift registers, so each ck250 edge loads the word that edge completed
* the phases come one stage from r0, through an inverter and an always-on pass gate, so they
* cross together
xmr0n r0 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives both phases
xmr0p r0 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives both phases
xmrpn rp vdd r0 vss sg13_lv_nmos w=0.3u l=0.13u ; always-on pass gate, delay matched to the inverter
xmrpp rp vss r0 vdd sg13_lv_pmos w=0.3u l=0.13u ; always-on pass gate
xmrnn rn0 r0 vss vss sg13_lv_nmos w=0.2u l=0.13u ; complement
xmrnp rn0 r0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; complement

* reset input, rn low while rst_n is low
xmrst1n rb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; light load on the logic's reset
xmrst1p rb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; light load on the logic's reset
xmrst2n rn rb vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives four clear legs
xmrst2p rn rb vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives four clear legs

* divide by 4, a two-stage johnson counter cleared by reset
xmj1_1 j1_a rn0 d1 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmj1_2 j1_a rp d1 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmj1_3 j1_b j1_a j1_x vss sg13_lv_nmos w=0.5u l=0.13u ; master nand, series pair
xmj1_4 j1_x rn vss vss sg13_lv_nmos w=0.5u l=0.13u ; clear leg of the master nand
xmj1_5 j1_b j1_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master nand
xmj1_6 j1_b rn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clear leg of the master nand
xmj1_7 j1_f j1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmj1_8 j1_f j1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmj1_9 j1_a rp j1_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmj1_10 j1_a rn0 j1_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmj1_11 j1_c rp j1_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xmj1_12 j1_c rn0 j1_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xmj1_13 q1 j1_c vss vss sg13_lv_nmos w=0.3u l=0.13u ; output inverter, sized for its load
xmj1_14 q1 j1_c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; output inverter
xmj1_15 j1_g q1 j1_y vss sg13_lv_nmos w=0.5u l=0.13u ; keeper nand
xmj1_16 j1_y rn vss vss sg13_lv_nmos w=0.5u l=0.13u ; clear leg of the keeper nand
xmj1_17 j1_g q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper nand
xmj1_18 j1_g rn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; clear leg of the keeper nand
xmj1_19 j1_c rn0 j1_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmj1_20 j1_c rp j1_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xcj1_g j1_g vss cap_cmim w=1.2u l=1.2u ; 2 fF holds the keeper nand's output against the keeper gates' clock kick, which took it 60 mV under vss at ff_cold on the divided clock's slower edges

xmj2_1 j2_a rn0 q1 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmj2_2 j2_a rp q1 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmj2_3 j2_b j2_a j2_x vss sg13_lv_nmos w=0.5u l=0.13u ; master nand, series pair
xmj2_4 j2_x rn vss vss sg13_lv_nmos w=0.5u l=0.13u ; clear leg of the master nand
xmj2_5 j2_b j2_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master nand
xmj2_6 j2_b rn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clear leg of the master nand
xmj2_7 j2_f j2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmj2_8 j2_f j2_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmj2_9 j2_a rp j2_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmj2_10 j2_a rn0 j2_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmj2_11 j2_c rp j2_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xmj2_12 j2_c rn0 j2_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xmj2_13 q2 j2_c vss vss sg13_lv_nmos w=1u l=0.13u ; output inverter, sized for its load
xmj2_14 q2 j2_c vdd vdd sg13_lv_pmos w=2u l=0.13u ; output inverter
xmj2_15 j2_g q2 j2_y vss sg13_lv_nmos w=0.5u l=0.13u ; keeper nand
xmj2_16 j2_y rn vss vss sg13_lv_nmos w=0.5u l=0.13u ; clear leg of the keeper nand
xmj2_17 j2_g q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper nand
xmj2_18 j2_g rn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; clear leg of the keeper nand
xmj2_19 j2_c rn0 j2_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmj2_20 j2_c rp j2_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xcj2_g j2_g vss cap_cmim w=1.2u l=1.2u ; 2 fF holds the keeper nand's output against the keeper gates' clock kick, which took it 60 mV under vss at ff_cold on the divided clock's slower edges

* ck250 driver, and the counter's feedback through a weak inverter of its own, whose soft edges
* keep the first stage's nodes within the rails
xmd1n d1 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak, feeds one pass gate
xmd1p d1 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak, feeds one pass gate
xmn2n nq2 q2 vss vss sg13_lv_nmos w=2u l=0.13u ; fan-out of four
xmn2p nq2 q2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; fan-out of four
xmc4n ck250 nq2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 60 ps edges into the route, 18 slices and the logic
xmc4p ck250 nq2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; 60 ps edges into the route, 18 slices and the logic

* estimated routes
* the 18 slices sit in one row at a 20 um pitch with this cell in the middle, and ck250 runs on
* to the logic's clock root
cwck1g ck1g vss 81f ; wire, 360 um spine and 18 stubs of 5 um
cwck250 ck250 vss 108f ; wire, 450 um as ck1g and 150 um to the logic
cwrp rp vss 1.8f ; wire, 10 um along the counter
cwrn rn0 vss 1.8f ; wire, 10 um along the counter
cwq1 q1 vss 1.4f ; wire, 8 um between the counter stages
cwd1 d1 vss 1.4f ; wire, 8 um back to the first stage
.ends c2c_clk
