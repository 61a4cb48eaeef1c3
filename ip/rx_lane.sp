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
+ ib_div1 ib_div2 ib_div3 ib_xd0 ib_xd1 ib_xe0 ib_xe1 vtt vcc vdd vss

* front end
xterm pad_p pad_n rin_p rin_n vtt vcc vss rx_term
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

* estimated wire loads
* one Metal3 figure for every route, 0.18 fF/um of area and fringe together, taken from the
* Metal3 entry (1.83e-4 pF/um) of the OpenROAD layer RC fit in the PDK's LibreLane configuration;
* each value below is its stated length times that figure
* the values are written out because a .param or a brace expression inside this subcircuit
* makes ngspice substitute the vcc and vdd parameters into its nets, which unpowers the lane

* ctle1 abuts ctle2
cw_c1_p c1_p vss 9f  $ wire, 50 um
cw_c1_n c1_n vss 9f  $ wire, 50 um

* ctle2 along the column of four samplers
cw_smp_p smp_p vss 28.8f  $ wire, 160 um
cw_smp_n smp_n vss 28.8f  $ wire, 160 um

* i and q buffers beside their interpolator
cw_pdi_p pdi_p vss 10.8f  $ wire, 60 um
cw_pdi_n pdi_n vss 10.8f  $ wire, 60 um
cw_pdq_p pdq_p vss 10.8f  $ wire, 60 um
cw_pdq_n pdq_n vss 10.8f  $ wire, 60 um
cw_pei_p pei_p vss 10.8f  $ wire, 60 um
cw_pei_n pei_n vss 10.8f  $ wire, 60 um
cw_peq_p peq_p vss 10.8f  $ wire, 60 um
cw_peq_n peq_n vss 10.8f  $ wire, 60 um

* interpolator to its output buffer
cw_pod_p pod_p vss 7.2f  $ wire, 40 um
cw_pod_n pod_n vss 7.2f  $ wire, 40 um
cw_poe_p poe_p vss 7.2f  $ wire, 40 um
cw_poe_n poe_n vss 7.2f  $ wire, 40 um

* sampler clocks, ckd on to the first divider
* both routes have the same length, and cke carries 56 um of dummy route equal to the divider's
* clock input (10 fF a side at tt), so ckd and cke see the same load and keep no static skew
cw_ckd_p ckd_p vss 27f  $ wire, 150 um
cw_ckd_n ckd_n vss 27f  $ wire, 150 um
cw_cke_p cke_p vss 27f  $ wire, 150 um
cw_cke_n cke_n vss 27f  $ wire, 150 um
cw_ckedummy_p cke_p vss 10.08f  $ wire, 56 um of dummy route
cw_ckedummy_n cke_n vss 10.08f  $ wire, 56 um of dummy route

* 4 GHz clocks across the four dmx12 and into the second divider
cw_c4i_p c4i_p vss 36f  $ wire, 200 um
cw_c4i_n c4i_n vss 36f  $ wire, 200 um
cw_c4q_p c4q_p vss 36f  $ wire, 200 um
cw_c4q_n c4q_n vss 36f  $ wire, 200 um

* 2 and 1 GHz clocks to the next divider and out of the lane
cw_ck2g_p ck2g_p vss 18f  $ wire, 100 um
cw_ck2g_n ck2g_n vss 18f  $ wire, 100 um
cw_ck1g_p ck1g_p vss 18f  $ wire, 100 um
cw_ck1g_n ck1g_n vss 18f  $ wire, 100 um

* each sampler beside its dmx12
cw_sd0_p sd0_p vss 7.2f  $ wire, 40 um
cw_sd0_n sd0_n vss 7.2f  $ wire, 40 um
cw_sd1_p sd1_p vss 7.2f  $ wire, 40 um
cw_sd1_n sd1_n vss 7.2f  $ wire, 40 um
cw_se0_p se0_p vss 7.2f  $ wire, 40 um
cw_se0_n se0_n vss 7.2f  $ wire, 40 um
cw_se1_p se1_p vss 7.2f  $ wire, 40 um
cw_se1_n se1_n vss 7.2f  $ wire, 40 um

* 4 Gb/s outputs to the second demux rank
cw_d4g0_p d4g0_p vss 18f  $ wire, 100 um
cw_d4g0_n d4g0_n vss 18f  $ wire, 100 um
cw_d4g1_p d4g1_p vss 18f  $ wire, 100 um
cw_d4g1_n d4g1_n vss 18f  $ wire, 100 um
cw_d4g2_p d4g2_p vss 18f  $ wire, 100 um
cw_d4g2_n d4g2_n vss 18f  $ wire, 100 um
cw_d4g3_p d4g3_p vss 18f  $ wire, 100 um
cw_d4g3_n d4g3_n vss 18f  $ wire, 100 um
cw_e4g0_p e4g0_p vss 18f  $ wire, 100 um
cw_e4g0_n e4g0_n vss 18f  $ wire, 100 um
cw_e4g1_p e4g1_p vss 18f  $ wire, 100 um
cw_e4g1_n e4g1_n vss 18f  $ wire, 100 um
cw_e4g2_p e4g2_p vss 18f  $ wire, 100 um
cw_e4g2_n e4g2_n vss 18f  $ wire, 100 um
cw_e4g3_p e4g3_p vss 18f  $ wire, 100 um
cw_e4g3_n e4g3_n vss 18f  $ wire, 100 um
.ends rx_lane
