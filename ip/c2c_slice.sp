.subckt c2c_slice d_p d_n ck1g ck250 q0 q1 q2 q3 vcc vdd vss

* level shift
* the followers take the demux levels down one vbe, and the dividers scale the result by 0.6,
* so the comparator gates stay under 1.1 V at ff_cold and every mos here is thin oxide
xqfp vcc d_p fe_p vss npn13G2 Nx=1 ; follower, 45 uA from its divider
xqfn vcc d_n fe_n vss npn13G2 Nx=1 ; follower, 45 uA from its divider
xrtp fe_p g_p vss rhigh w=0.5u l=4.2u ; divider top, 13.6 kohm
xrtn fe_n g_n vss rhigh w=0.5u l=4.2u ; divider top, 13.6 kohm
xrbp g_p vss vss rhigh w=0.5u l=6.3u ; divider bottom, 20.4 kohm, ratio 0.6
xrbn g_n vss vss rhigh w=0.5u l=6.3u ; divider bottom, 20.4 kohm, ratio 0.6

* bias
xrref vdd nb vss rppd w=0.5u l=57u ; 30 kohm, about 20 uA, rppd for its low temperature drift
xmref nb nb vss vss sg13_lv_nmos w=2u l=0.5u ; mirror reference, long for output resistance
xmtail t nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 80 uA tail, four times the reference

* comparator
* both branch currents are mirrored to the output, so it swings rail to rail
xmina a g_p t vss sg13_lv_nmos w=4u l=0.13u ng=2 ; wide for a low vgs at ss_cold
xminb b g_n t vss sg13_lv_nmos w=4u l=0.13u ng=2 ; wide for a low vgs at ss_cold
xmlda a a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; diode load, wide to keep its drop small
xmldb b b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; diode load, wide to keep its drop small
xmupa o a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1:1 mirror, pulls o up while d_p is high
xmupb m b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1:1 mirror into the nmos mirror
xmdnm m m vss vss sg13_lv_nmos w=2u l=0.13u ; nmos mirror reference
xmdno o m vss vss sg13_lv_nmos w=2u l=0.13u ; pulls o down while d_n is high

* data buffer
xmd1n dn o vss vss sg13_lv_nmos w=0.5u l=0.13u ; small, o is a weak node
xmd1p dn o vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, o is a weak node
xmd2n dx dn vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives the first pass gate
xmd2p dx dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; drives the first pass gate

* clock splitters
* each pair of phases comes one stage from the same node, through an inverter and through an
* always-on pass gate, so the phases cross together and the pass gates' clock kicks cancel
* (one stage of skew kicks the flip-flop nodes past 1.32 V at ff_cold)

* shift clock
* the demux output changes just after the rising edge of the 1 GHz clock, so the register moves
* on the falling edge of ck1g, in the middle of the bit
xmk0n k0 ck1g vss vss sg13_lv_nmos w=0.4u l=0.13u ; the slice's only ck1g load
xmk0p k0 ck1g vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; the slice's only ck1g load
xmk1n k1 k0 vss vss sg13_lv_nmos w=0.7u l=0.13u ; drives both phases
xmk1p k1 k0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; drives both phases
xmkpn kp k1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; true phase of the flip-flops
xmkpp kp k1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; true phase of the flip-flops
xmknn kn vdd k1 vss sg13_lv_nmos w=0.8u l=0.13u ; always-on pass gate, delay matched to the inverter
xmknp kn vss k1 vdd sg13_lv_pmos w=0.8u l=0.13u ; always-on pass gate

* load clock, rising edge of ck250
xml0n l0 ck250 vss vss sg13_lv_nmos w=0.3u l=0.13u ; the slice's only ck250 load, soft edges suit the 250 MHz load
xml0p l0 ck250 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; the slice's only ck250 load
xmlnn ln vdd l0 vss sg13_lv_nmos w=0.5u l=0.13u ; always-on pass gate, delay matched to the inverter
xmlnp ln vss l0 vdd sg13_lv_pmos w=0.5u l=0.13u ; always-on pass gate
xmlpn lp l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; true phase of the flip-flops
xmlpp lp l0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; true phase of the flip-flops

* shift register, s0 the latest bit
xms0_1 s0_a kn dx vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xms0_2 s0_a kp dx vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xms0_3 s0_b s0_a vss vss sg13_lv_nmos w=0.5u l=0.13u ; master inverter, its gate steadies a
xms0_5 s0_b s0_a vdd vdd sg13_lv_pmos w=1u l=0.13u ; master inverter
xms0_7 s0_f s0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms0_8 s0_f s0_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms0_9 s0_a kp s0_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms0_10 s0_a kn s0_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xms0_11 s0_c kp s0_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xms0_12 s0_c kn s0_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xms0_13 s0 s0_c vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter, sized for its load
xms0_14 s0 s0_c vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xms0_15 s0_g s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms0_17 s0_g s0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms0_19 s0_c kn s0_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms0_20 s0_c kp s0_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xms1_1 s1_a kn s0 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xms1_2 s1_a kp s0 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xms1_3 s1_b s1_a vss vss sg13_lv_nmos w=0.5u l=0.13u ; master inverter, its gate steadies a
xms1_5 s1_b s1_a vdd vdd sg13_lv_pmos w=1u l=0.13u ; master inverter
xms1_7 s1_f s1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms1_8 s1_f s1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms1_9 s1_a kp s1_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms1_10 s1_a kn s1_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xms1_11 s1_c kp s1_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xms1_12 s1_c kn s1_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xms1_13 s1 s1_c vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter, sized for its load
xms1_14 s1 s1_c vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xms1_15 s1_g s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms1_17 s1_g s1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms1_19 s1_c kn s1_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms1_20 s1_c kp s1_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xms2_1 s2_a kn s1 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xms2_2 s2_a kp s1 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xms2_3 s2_b s2_a vss vss sg13_lv_nmos w=0.5u l=0.13u ; master inverter, its gate steadies a
xms2_5 s2_b s2_a vdd vdd sg13_lv_pmos w=1u l=0.13u ; master inverter
xms2_7 s2_f s2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms2_8 s2_f s2_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms2_9 s2_a kp s2_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms2_10 s2_a kn s2_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xms2_11 s2_c kp s2_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xms2_12 s2_c kn s2_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xms2_13 s2 s2_c vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter, sized for its load
xms2_14 s2 s2_c vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xms2_15 s2_g s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms2_17 s2_g s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms2_19 s2_c kn s2_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms2_20 s2_c kp s2_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xms3_1 s3_a kn s2 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xms3_2 s3_a kp s2 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xms3_3 s3_b s3_a vss vss sg13_lv_nmos w=0.5u l=0.13u ; master inverter, its gate steadies a
xms3_5 s3_b s3_a vdd vdd sg13_lv_pmos w=1u l=0.13u ; master inverter
xms3_7 s3_f s3_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms3_8 s3_f s3_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms3_9 s3_a kp s3_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms3_10 s3_a kn s3_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xms3_11 s3_c kp s3_b vss sg13_lv_nmos w=0.2u l=0.13u ; slave pass gate
xms3_12 s3_c kn s3_b vdd sg13_lv_pmos w=0.2u l=0.13u ; slave pass gate, equal to the nmos
xms3_13 s3 s3_c vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter, sized for its load
xms3_14 s3 s3_c vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xms3_15 s3_g s3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xms3_17 s3_g s3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xms3_19 s3_c kn s3_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xms3_20 s3_c kp s3_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

* output register, q0 the earliest bit
xmo0_1 o0_a ln s3 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmo0_2 o0_a lp s3 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmo0_3 o0_b o0_a vss vss sg13_lv_nmos w=1u l=0.13u ; master inverter, stiff against the slave pass gate's kicks
xmo0_5 o0_b o0_a vdd vdd sg13_lv_pmos w=2u l=0.13u ; master inverter
xmo0_7 o0_f o0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo0_8 o0_f o0_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo0_9 o0_a lp o0_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo0_10 o0_a ln o0_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmo0_11 o0_c lp o0_b vss sg13_lv_nmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz
xmo0_12 o0_c ln o0_b vdd sg13_lv_pmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz, equal to the nmos
xmo0_13 q0 o0_c vss vss sg13_lv_nmos w=1u l=0.13u ; output inverter, sized for its load
xmo0_14 q0 o0_c vdd vdd sg13_lv_pmos w=2u l=0.13u ; output inverter
xmo0_15 o0_g q0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo0_17 o0_g q0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo0_19 o0_c ln o0_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo0_20 o0_c lp o0_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xmo1_1 o1_a ln s2 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmo1_2 o1_a lp s2 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmo1_3 o1_b o1_a vss vss sg13_lv_nmos w=1u l=0.13u ; master inverter, stiff against the slave pass gate's kicks
xmo1_5 o1_b o1_a vdd vdd sg13_lv_pmos w=2u l=0.13u ; master inverter
xmo1_7 o1_f o1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo1_8 o1_f o1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo1_9 o1_a lp o1_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo1_10 o1_a ln o1_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmo1_11 o1_c lp o1_b vss sg13_lv_nmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz
xmo1_12 o1_c ln o1_b vdd sg13_lv_pmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz, equal to the nmos
xmo1_13 q1 o1_c vss vss sg13_lv_nmos w=1u l=0.13u ; output inverter, sized for its load
xmo1_14 q1 o1_c vdd vdd sg13_lv_pmos w=2u l=0.13u ; output inverter
xmo1_15 o1_g q1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo1_17 o1_g q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo1_19 o1_c ln o1_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo1_20 o1_c lp o1_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xmo2_1 o2_a ln s1 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmo2_2 o2_a lp s1 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmo2_3 o2_b o2_a vss vss sg13_lv_nmos w=1u l=0.13u ; master inverter, stiff against the slave pass gate's kicks
xmo2_5 o2_b o2_a vdd vdd sg13_lv_pmos w=2u l=0.13u ; master inverter
xmo2_7 o2_f o2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo2_8 o2_f o2_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo2_9 o2_a lp o2_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo2_10 o2_a ln o2_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmo2_11 o2_c lp o2_b vss sg13_lv_nmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz
xmo2_12 o2_c ln o2_b vdd sg13_lv_pmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz, equal to the nmos
xmo2_13 q2 o2_c vss vss sg13_lv_nmos w=1u l=0.13u ; output inverter, sized for its load
xmo2_14 q2 o2_c vdd vdd sg13_lv_pmos w=2u l=0.13u ; output inverter
xmo2_15 o2_g q2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo2_17 o2_g q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo2_19 o2_c ln o2_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo2_20 o2_c lp o2_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

xmo3_1 o3_a ln s0 vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, minimum so its clock kick on a stays small
xmo3_2 o3_a lp s0 vdd sg13_lv_pmos w=0.15u l=0.13u ; pass gate, equal to the nmos so the kicks cancel
xmo3_3 o3_b o3_a vss vss sg13_lv_nmos w=1u l=0.13u ; master inverter, stiff against the slave pass gate's kicks
xmo3_5 o3_b o3_a vdd vdd sg13_lv_pmos w=2u l=0.13u ; master inverter
xmo3_7 o3_f o3_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo3_8 o3_f o3_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo3_9 o3_a lp o3_f vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo3_10 o3_a ln o3_f vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum
xmo3_11 o3_c lp o3_b vss sg13_lv_nmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz
xmo3_12 o3_c ln o3_b vdd sg13_lv_pmos w=0.15u l=0.13u ; slave pass gate, minimum at 250 MHz, equal to the nmos
xmo3_13 q3 o3_c vss vss sg13_lv_nmos w=1u l=0.13u ; output inverter, sized for its load
xmo3_14 q3 o3_c vdd vdd sg13_lv_pmos w=2u l=0.13u ; output inverter
xmo3_15 o3_g q3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmo3_17 o3_g q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmo3_19 o3_c ln o3_g vss sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, minimum
xmo3_20 o3_c lp o3_g vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, minimum

* estimated routes
* the eight flip-flops sit in two rows of four at a 5 um pitch beside their clock splitters
cwkp kp vss 4.5f ; wire, 25 um along the shift row
cwkn kn vss 4.5f ; wire, 25 um along the shift row
cwlp lp vss 4.5f ; wire, 25 um along the output row
cwln ln vss 4.5f ; wire, 25 um along the output row
cwdx dx vss 1.8f ; wire, 10 um to the first flip-flop
cws0 s0 vss 1.8f ; wire, 10 um to the next stage and the output row
cws1 s1 vss 1.8f ; wire, 10 um to the next stage and the output row
cws2 s2 vss 1.8f ; wire, 10 um to the next stage and the output row
cws3 s3 vss 1.8f ; wire, 10 um to the output row
.ends c2c_slice
