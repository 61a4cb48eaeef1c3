* the transistor lane from the pads to the eight 4 Gb/s outputs
* the leaf cells are included ahead of this file, so that an extracted cell can replace its schematic
.subckt rx_lane
+ pad_p pad_n cki_p cki_n ckq_p ckq_n b1_0 b1_1 b1_2 b2_0 b2_1 b2_2 dquad0 dquad1 dw0 dw1 dw2
+ dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 dw16 dw17 dw18 dw19 dw20 dw21 dw22
+ dw23 dw24 dw25 dw26 dw27 dw28 dw29 dw30 dw31 equad0 equad1 ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ew8
+ ew9 ew10 ew11 ew12 ew13 ew14 ew15 ew16 ew17 ew18 ew19 ew20 ew21 ew22 ew23 ew24 ew25 ew26 ew27
+ ew28 ew29 ew30 ew31 d4g0_p d4g0_n d4g1_p d4g1_n d4g2_p d4g2_n d4g3_p d4g3_n e4g0_p e4g0_n
+ e4g1_p e4g1_n e4g2_p e4g2_n e4g3_p e4g3_n ck2g_p ck2g_n ck1g_p ck1g_n ib_ctle1 ib_ctle2
+ ib_cbdi ib_cbdq ib_cbei ib_cbeq ib_pid ib_pie ib_cbd ib_cbe ib_sd0 ib_sd1 ib_se0 ib_se1
+ ib_div1 ib_div2 ib_div3 ib_xd0 ib_xd1 ib_xe0 ib_xe1 vcc vdd vss

* front end
xterm pad_p pad_n rin_p rin_n vcc vss rx_term
xctle1 rin_p rin_n c1_p c1_n b1_0 b1_1 b1_2 ib_ctle1 vcc vdd vss ctle
xctle2 c1_p c1_n smp_p smp_n b2_0 b2_1 b2_2 ib_ctle2 vcc vdd vss ctle

* i and q buffers, one pair for each interpolator so both see the same load
xcbdi cki_p cki_n pdi_p pdi_n ib_cbdi vcc vss clkbuf
xcbdq ckq_p ckq_n pdq_p pdq_n ib_cbdq vcc vss clkbuf
xcbei cki_p cki_n pei_p pei_n ib_cbei vcc vss clkbuf
xcbeq ckq_p ckq_n peq_p peq_n ib_cbeq vcc vss clkbuf

* interpolators, edge code = data code + 32
xpid pdi_p pdi_n pdq_p pdq_n dquad0 dquad1
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 dw16 dw17 dw18 dw19 dw20
+ dw21 dw22 dw23 dw24 dw25 dw26 dw27 dw28 dw29 dw30 dw31
+ pod_p pod_n ib_pid vcc vdd vss pi
xpie pei_p pei_n peq_p peq_n equad0 equad1
+ ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ew8 ew9 ew10 ew11 ew12 ew13 ew14 ew15 ew16 ew17 ew18 ew19 ew20
+ ew21 ew22 ew23 ew24 ew25 ew26 ew27 ew28 ew29 ew30 ew31
+ poe_p poe_n ib_pie vcc vdd vss pi
xcbd pod_p pod_n ckd_p ckd_n ib_cbd vcc vss clkbuf
xcbe poe_p poe_n cke_p cke_n ib_cbe vcc vss clkbuf

* samplers, d1 and e1 on the falling edge
xsd0 smp_p smp_n ckd_p ckd_n sd0_p sd0_n ib_sd0 vcc vss sampler
xsd1 smp_p smp_n ckd_n ckd_p sd1_p sd1_n ib_sd1 vcc vss sampler
xse0 smp_p smp_n cke_p cke_n se0_p se0_n ib_se0 vcc vss sampler
xse1 smp_p smp_n cke_n cke_p se1_p se1_n ib_se1 vcc vss sampler

* divider chain on the recovered data clock
xdiv1 ckd_p ckd_n c4i_p c4i_n c4q_p c4q_n ib_div1 vcc vss div2
xdiv2 c4i_p c4i_n ck2g_p ck2g_n c2q_p c2q_n ib_div2 vcc vss div2
xdiv3 ck2g_p ck2g_n ck1g_p ck1g_n c1q_p c1q_n ib_div3 vcc vss div2

* first 1:2 demux, each clocked half a sampler bit away from its sampler's output edge
* d1 and e1 take the inverted 4 GHz i clock, so every word pairs bits 4k to 4k + 3 in one window
xxd0 sd0_p sd0_n c4q_p c4q_n d4g0_p d4g0_n d4g1_p d4g1_n ib_xd0 vcc vss dmx12
xxd1 sd1_p sd1_n c4i_n c4i_p d4g2_p d4g2_n d4g3_p d4g3_n ib_xd1 vcc vss dmx12
xxe0 se0_p se0_n c4q_p c4q_n e4g0_p e4g0_n e4g1_p e4g1_n ib_xe0 vcc vss dmx12
xxe1 se1_p se1_n c4i_n c4i_p e4g2_p e4g2_n e4g3_p e4g3_n ib_xe1 vcc vss dmx12
.ends rx_lane
