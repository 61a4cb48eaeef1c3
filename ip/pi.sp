* pi: four-quadrant cml phase interpolator, l2 i and q in, l1 out

.subckt pi i_p i_n q_p q_n quad0 quad1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 out_p out_n ib vcc vdd vss

* bias mirror
xm0 ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2    $ 100 uA reference at 12.5 uA/um, the density of every tail below
xmti tail_i ib vss vss sg13_lv_nmos w=150u l=0.5u ng=30    $ 1.9 mA i buffer tail, vds_sat near 0.1 V for the 0.3 V left at ss_cold
xmtq tail_q ib vss vss sg13_lv_nmos w=150u l=0.5u ng=30    $ 1.9 mA q buffer tail

* cascode base, vcc - 0.35 V
xrc1 vcc vcas vss rhigh w=1u l=6.4u    $ 8.7 kohm over 40 uA
xrc2 vcas vss vss rhigh w=1u l=39.5u    $ 54 kohm, same material so the ratio holds over temperature
xcc vcas vcc cap_cmim w=10u l=10u    $ 150 fF holds the cascode bases against the pairs' base current

* i input buffer
xq1 ci_n i_p tail_i vss npn13G2 Nx=1    $ 1.9 mA, l2 base
xq2 ci_p i_n tail_i vss npn13G2 Nx=1
xq3 bi_n vcas ci_n vss npn13G2 Nx=1    $ cascode keeps the l2 pair's vce near 0.7 V
xq4 bi_p vcas ci_p vss npn13G2 Nx=1
xr0 vcc top_i vss rppd w=4u l=1.2u    $ 0.18 V shared drop lowers the core emitters, so the sign switches keep vds under 1.32 V at ff_cold
xr1 top_i bi_p vss rppd w=2u l=1.6u    $ 240 ohm, a steeper core input from the 1.9 mA tail at the same common mode
xr2 top_i bi_n vss rppd w=2u l=1.6u
xc1 bi_p bi_n cap_cmim w=11.5u l=11.5u    $ 200 fF across the load makes a near-triangle of about 0.12 Vpp a side at 8 GHz
xr11 bi_p mi vss rppd w=1u l=3.85u    $ 1.1 kohm each, the midpoint is the buffer's common mode
xr12 bi_n mi vss rppd w=1u l=3.85u

* q input buffer
xq5 cq_n q_p tail_q vss npn13G2 Nx=1    $ as the i buffer
xq6 cq_p q_n tail_q vss npn13G2 Nx=1
xq7 bq_n vcas cq_n vss npn13G2 Nx=1
xq8 bq_p vcas cq_p vss npn13G2 Nx=1
xr00 vcc top_q vss rppd w=4u l=1.2u
xr3 top_q bq_p vss rppd w=2u l=1.6u
xr4 top_q bq_n vss rppd w=2u l=1.6u
xc2 bq_p bq_n cap_cmim w=11.5u l=11.5u
xr13 bq_p mq vss rppd w=1u l=3.85u
xr14 bq_n mq vss rppd w=1u l=3.85u

* core base coupling
* the buffers' offsets, load mismatch and the dc part of the clock's duty error stop at the
* series caps. the bias rc is kept near 0.2 ns because a clock that starts after the operating
* point leaves a few mV on the caps, and only this rc removes it before the first code is read
xc3 bi_p gi_p cap_cmim w=13u l=13u    $ 250 fF, about 5x the core input, so the base keeps 85 % of the swing
xc4 bi_n gi_n cap_cmim w=13u l=13u
xc5 bq_p gq_p cap_cmim w=13u l=13u
xc6 bq_n gq_n cap_cmim w=13u l=13u
xr15 mi gi_p vss rppd w=2u l=2.3u    $ 330 ohm, 0.2 ns with the cap and the buffer load, and under 3 % loss at 8 GHz
xr16 mi gi_n vss rppd w=2u l=2.3u
xr17 mq gq_p vss rppd w=2u l=2.3u
xr18 mq gq_n vss rppd w=2u l=2.3u

* core pairs, the minus pairs with crossed collectors
xq9 out_n gi_p ei_plus vss npn13G2 Nx=2    $ up to 4 mA, 2 mA a finger
xq10 out_p gi_n ei_plus vss npn13G2 Nx=2
xq11 out_p gi_p ei_minus vss npn13G2 Nx=2
xq12 out_n gi_n ei_minus vss npn13G2 Nx=2
xq13 out_n gq_p eq_plus vss npn13G2 Nx=2
xq14 out_p gq_n eq_plus vss npn13G2 Nx=2
xq15 out_p gq_p eq_minus vss npn13G2 Nx=2
xq16 out_n gq_n eq_minus vss npn13G2 Nx=2
xr5 vcc out_p vss rppd w=4u l=1.1u    $ 85 ohm with contacts, 0.35 Vpp on an axis and 0.25 Vpp between
xr6 vcc out_n vss rppd w=4u l=1.1u

* sign switches
* an off switch's gate rests at vlo, not vss, so its oxide sees about 1.2 V from the idle
* emitter instead of 1.6 V while its vgs stays negative or near zero at every corner
xm1 ei_plus quad0_n n_i vss sg13_lv_nmos w=40u l=0.13u ng=8    $ 4 mA at 100 uA/um, wide for the units' headroom at ss_cold
xm2 ei_minus quad0_b n_i vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3 eq_plus quad1_n n_q vss sg13_lv_nmos w=40u l=0.13u ng=8
xm4 eq_minus quad1_b n_q vss sg13_lv_nmos w=40u l=0.13u ng=8
xr7 ei_plus n_i vss rhigh w=0.5u l=18.5u    $ 50 kohm keeps the idle pair's emitter low so the open switch stays under 1.32 V
xr8 ei_minus n_i vss rhigh w=0.5u l=18.5u
xr9 eq_plus n_q vss rhigh w=0.5u l=18.5u
xr10 eq_minus n_q vss rhigh w=0.5u l=18.5u
xmk1 n_i ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2    $ 50 uA keeper holds the idle n_i at 0.94 V at the fast process, 105 C and high supplies, where 12 uA left it at 1.35 V
xmk2 n_q ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2    $ 50 uA keeper for n_q

* select drivers between vdd and vlo
xrl1 vdd vlo vss rhigh w=0.5u l=14.4u    $ 39 kohm over 21 kohm puts vlo near 0.35 vdd at about 20 uA
xrl2 vlo vss vss rhigh w=0.5u l=7.8u
xcl vlo vss cap_cmim w=26u l=26u    $ 1 pF takes the charge of a gate pulled down at a quadrant change
xm5 quad0_x quad0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4    $ full-swing copy for the second driver, four times the minimum to hold its 14 um load at the rails
xm6 quad0_x quad0 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xm7 quad1_x quad1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xm8 quad1_x quad1 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xm9 quad0_n quad0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6    $ lifts the hold cap and a switch gate in 0.25 ns
xm10 quad0_n quad0 vlo vss sg13_lv_nmos w=8u l=0.13u ng=8    $ wide for the 0.8 V of drive above vlo, 0.3 ns to turn a switch off
xm11 quad0_b quad0_x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xm12 quad0_b quad0_x vlo vss sg13_lv_nmos w=8u l=0.13u ng=8
xm13 quad1_n quad1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xm14 quad1_n quad1 vlo vss sg13_lv_nmos w=8u l=0.13u ng=8
xm15 quad1_b quad1_x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xm16 quad1_b quad1_x vlo vss sg13_lv_nmos w=8u l=0.13u ng=8
* each switch gate is held to vss about twice its channel capacitance, so the emitters' 8 GHz
* ripple through the switch's overlap capacitance does not lift an on gate over the oxide limit
xcs1 quad0_n vss cap_cmim w=10u l=10u    $ 150 fF, 300 fF slowed each quadrant change through the charge it put into vlo
xcs2 quad0_b vss cap_cmim w=10u l=10u
xcs3 quad1_n vss cap_cmim w=10u l=10u
xcs4 quad1_b vss cap_cmim w=10u l=10u

* weight units, w high steers the unit to q
xmu0 s0 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2    $ 125 uA unit, 32 make 4 mA
xmq0 n_q w0 s0 vss sg13_lv_nmos w=2u l=0.13u    $ 62 uA/um, below the sign switch density so vds stays small
xmi0 n_i w0_n s0 vss sg13_lv_nmos w=2u l=0.13u
xmp0 w0_n w0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ twice the minimum holds w0_n within 40 mV of its rails while the pair's nodes move
xmn0 w0_n w0 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu1 s1 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq1 n_q w1 s1 vss sg13_lv_nmos w=2u l=0.13u
xmi1 n_i w1_n s1 vss sg13_lv_nmos w=2u l=0.13u
xmp1 w1_n w1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn1 w1_n w1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu2 s2 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq2 n_q w2 s2 vss sg13_lv_nmos w=2u l=0.13u
xmi2 n_i w2_n s2 vss sg13_lv_nmos w=2u l=0.13u
xmp2 w2_n w2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn2 w2_n w2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu3 s3 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq3 n_q w3 s3 vss sg13_lv_nmos w=2u l=0.13u
xmi3 n_i w3_n s3 vss sg13_lv_nmos w=2u l=0.13u
xmp3 w3_n w3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn3 w3_n w3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu4 s4 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq4 n_q w4 s4 vss sg13_lv_nmos w=2u l=0.13u
xmi4 n_i w4_n s4 vss sg13_lv_nmos w=2u l=0.13u
xmp4 w4_n w4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn4 w4_n w4 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu5 s5 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq5 n_q w5 s5 vss sg13_lv_nmos w=2u l=0.13u
xmi5 n_i w5_n s5 vss sg13_lv_nmos w=2u l=0.13u
xmp5 w5_n w5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn5 w5_n w5 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu6 s6 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq6 n_q w6 s6 vss sg13_lv_nmos w=2u l=0.13u
xmi6 n_i w6_n s6 vss sg13_lv_nmos w=2u l=0.13u
xmp6 w6_n w6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn6 w6_n w6 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu7 s7 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq7 n_q w7 s7 vss sg13_lv_nmos w=2u l=0.13u
xmi7 n_i w7_n s7 vss sg13_lv_nmos w=2u l=0.13u
xmp7 w7_n w7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn7 w7_n w7 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu8 s8 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq8 n_q w8 s8 vss sg13_lv_nmos w=2u l=0.13u
xmi8 n_i w8_n s8 vss sg13_lv_nmos w=2u l=0.13u
xmp8 w8_n w8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn8 w8_n w8 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu9 s9 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq9 n_q w9 s9 vss sg13_lv_nmos w=2u l=0.13u
xmi9 n_i w9_n s9 vss sg13_lv_nmos w=2u l=0.13u
xmp9 w9_n w9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn9 w9_n w9 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu10 s10 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq10 n_q w10 s10 vss sg13_lv_nmos w=2u l=0.13u
xmi10 n_i w10_n s10 vss sg13_lv_nmos w=2u l=0.13u
xmp10 w10_n w10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn10 w10_n w10 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu11 s11 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq11 n_q w11 s11 vss sg13_lv_nmos w=2u l=0.13u
xmi11 n_i w11_n s11 vss sg13_lv_nmos w=2u l=0.13u
xmp11 w11_n w11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn11 w11_n w11 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu12 s12 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq12 n_q w12 s12 vss sg13_lv_nmos w=2u l=0.13u
xmi12 n_i w12_n s12 vss sg13_lv_nmos w=2u l=0.13u
xmp12 w12_n w12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn12 w12_n w12 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu13 s13 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq13 n_q w13 s13 vss sg13_lv_nmos w=2u l=0.13u
xmi13 n_i w13_n s13 vss sg13_lv_nmos w=2u l=0.13u
xmp13 w13_n w13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn13 w13_n w13 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu14 s14 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq14 n_q w14 s14 vss sg13_lv_nmos w=2u l=0.13u
xmi14 n_i w14_n s14 vss sg13_lv_nmos w=2u l=0.13u
xmp14 w14_n w14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn14 w14_n w14 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu15 s15 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq15 n_q w15 s15 vss sg13_lv_nmos w=2u l=0.13u
xmi15 n_i w15_n s15 vss sg13_lv_nmos w=2u l=0.13u
xmp15 w15_n w15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn15 w15_n w15 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu16 s16 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq16 n_q w16 s16 vss sg13_lv_nmos w=2u l=0.13u
xmi16 n_i w16_n s16 vss sg13_lv_nmos w=2u l=0.13u
xmp16 w16_n w16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn16 w16_n w16 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu17 s17 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq17 n_q w17 s17 vss sg13_lv_nmos w=2u l=0.13u
xmi17 n_i w17_n s17 vss sg13_lv_nmos w=2u l=0.13u
xmp17 w17_n w17 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn17 w17_n w17 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu18 s18 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq18 n_q w18 s18 vss sg13_lv_nmos w=2u l=0.13u
xmi18 n_i w18_n s18 vss sg13_lv_nmos w=2u l=0.13u
xmp18 w18_n w18 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn18 w18_n w18 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu19 s19 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq19 n_q w19 s19 vss sg13_lv_nmos w=2u l=0.13u
xmi19 n_i w19_n s19 vss sg13_lv_nmos w=2u l=0.13u
xmp19 w19_n w19 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn19 w19_n w19 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu20 s20 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq20 n_q w20 s20 vss sg13_lv_nmos w=2u l=0.13u
xmi20 n_i w20_n s20 vss sg13_lv_nmos w=2u l=0.13u
xmp20 w20_n w20 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn20 w20_n w20 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu21 s21 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq21 n_q w21 s21 vss sg13_lv_nmos w=2u l=0.13u
xmi21 n_i w21_n s21 vss sg13_lv_nmos w=2u l=0.13u
xmp21 w21_n w21 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn21 w21_n w21 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu22 s22 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq22 n_q w22 s22 vss sg13_lv_nmos w=2u l=0.13u
xmi22 n_i w22_n s22 vss sg13_lv_nmos w=2u l=0.13u
xmp22 w22_n w22 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn22 w22_n w22 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu23 s23 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq23 n_q w23 s23 vss sg13_lv_nmos w=2u l=0.13u
xmi23 n_i w23_n s23 vss sg13_lv_nmos w=2u l=0.13u
xmp23 w23_n w23 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn23 w23_n w23 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu24 s24 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq24 n_q w24 s24 vss sg13_lv_nmos w=2u l=0.13u
xmi24 n_i w24_n s24 vss sg13_lv_nmos w=2u l=0.13u
xmp24 w24_n w24 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn24 w24_n w24 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu25 s25 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq25 n_q w25 s25 vss sg13_lv_nmos w=2u l=0.13u
xmi25 n_i w25_n s25 vss sg13_lv_nmos w=2u l=0.13u
xmp25 w25_n w25 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn25 w25_n w25 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu26 s26 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq26 n_q w26 s26 vss sg13_lv_nmos w=2u l=0.13u
xmi26 n_i w26_n s26 vss sg13_lv_nmos w=2u l=0.13u
xmp26 w26_n w26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn26 w26_n w26 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu27 s27 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq27 n_q w27 s27 vss sg13_lv_nmos w=2u l=0.13u
xmi27 n_i w27_n s27 vss sg13_lv_nmos w=2u l=0.13u
xmp27 w27_n w27 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn27 w27_n w27 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu28 s28 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq28 n_q w28 s28 vss sg13_lv_nmos w=2u l=0.13u
xmi28 n_i w28_n s28 vss sg13_lv_nmos w=2u l=0.13u
xmp28 w28_n w28 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn28 w28_n w28 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu29 s29 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq29 n_q w29 s29 vss sg13_lv_nmos w=2u l=0.13u
xmi29 n_i w29_n s29 vss sg13_lv_nmos w=2u l=0.13u
xmp29 w29_n w29 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn29 w29_n w29 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu30 s30 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq30 n_q w30 s30 vss sg13_lv_nmos w=2u l=0.13u
xmi30 n_i w30_n s30 vss sg13_lv_nmos w=2u l=0.13u
xmp30 w30_n w30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn30 w30_n w30 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmu31 s31 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmq31 n_q w31 s31 vss sg13_lv_nmos w=2u l=0.13u
xmi31 n_i w31_n s31 vss sg13_lv_nmos w=2u l=0.13u
xmp31 w31_n w31 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn31 w31_n w31 vss vss sg13_lv_nmos w=1u l=0.13u ng=2

.ends pi
