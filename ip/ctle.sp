.subckt ctle in_p in_n out_p out_n b0 b1 b2 ib vcc vdd vss

* loads
xrl_p vcc out_p vss rppd w=10u l=2.42u  $ 70 ohm, output at vcc - 0.21 V
xrl_n vcc out_n vss rppd w=10u l=2.42u

* pair
xq_p out_p in_p e_p vss npn13G2 Nx=4  $ keeps re and high injection out of the gain
xq_n out_n in_n e_n vss npn13G2 Nx=4

* degeneration
xrs e_p e_n vss rppd w=4u l=1.1u  $ sets the low-frequency gain near 1

* boost capacitors
* each capacitor pair is coupled off the emitters and its switch sits at vss, so the
* switch is thin oxide with vdd on its gate and no body effect at any corner
* sizes put the best code by peak distortion at 4 to 6 at every corner, with one code left
xc0_p e_p x0_p cap_cmim w=17.34u l=17.34u  $ 450 fF, b0
xc0_n e_n x0_n cap_cmim w=17.34u l=17.34u
xs0 x0_p g0 x0_n vss sg13_lv_nmos w=36.75u l=0.13u ng=7  $ width follows the capacitor, so every bit has the same rc
xr0_p x0_p vss vss rhigh w=0.5u l=7.4u  $ 20 kohm bias to vss
xr0_n x0_n vss vss rhigh w=0.5u l=7.4u

xc1_p e_p x1_p cap_cmim w=24.52u l=24.52u  $ 900 fF, b1
xc1_n e_n x1_n cap_cmim w=24.52u l=24.52u
xs1 x1_p g1 x1_n vss sg13_lv_nmos w=73.5u l=0.13u ng=14
xr1_p x1_p vss vss rhigh w=0.5u l=7.4u
xr1_n x1_n vss vss rhigh w=0.5u l=7.4u

xc2_p e_p x2_p cap_cmim w=34.68u l=34.68u  $ 1800 fF, b2
xc2_n e_n x2_n cap_cmim w=34.68u l=34.68u
xs2 x2_p g2 x2_n vss sg13_lv_nmos w=141.75u l=0.13u ng=27  $ about 5 ohm at ss_cold
xr2_p x2_p vss vss rhigh w=0.5u l=7.4u
xr2_n x2_n vss vss rhigh w=0.5u l=7.4u

* emitter route to the capacitor array
cw_e_p e_p vss 18f  $ wire, 100 um of Metal3 at 0.18 fF/um
cw_e_n e_n vss 18f  $ wire, 100 um of Metal3 at 0.18 fF/um

* gate drivers
* in limiting the emitters' common mode moves by up to 0.18 V with the data and the switch
* nodes follow it through the MIM capacitors, so each gate has a MIM capacitor to vss about
* twice its own channel capacitance, so the gate stays near its rail instead of following
* the switch node over the 1.32 V oxide limit
xi0a bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0b bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0c g0 bb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi0d g0 bb0 vss vss sg13_lv_nmos w=1u l=0.13u
xcg0 g0 vss cap_cmim w=10u l=10u  $ 150 fF
xi1a bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1b bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1c g1 bb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1d g1 bb1 vss vss sg13_lv_nmos w=1u l=0.13u
xcg1 g1 vss cap_cmim w=14.1u l=14.1u  $ 300 fF
xi2a bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2b bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2c g2 bb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2d g2 bb2 vss vss sg13_lv_nmos w=1u l=0.13u
xcg2 g2 vss cap_cmim w=20u l=20u  $ 600 fF

* tails
* thick oxide because the emitters reach 1.55 V at ff_cold
xmr ib ib vss vss sg13_hv_nmos w=4u l=1u  $ 100 uA reference
xmt_p e_p ib vss vss sg13_hv_nmos w=120u l=1u ng=30  $ 3 mA, 30 fingers of the reference
xmt_n e_n ib vss vss sg13_hv_nmos w=120u l=1u ng=30

.ends ctle
