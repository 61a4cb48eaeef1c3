.subckt decim e0_p e0_n e1_p e1_n e2_p e2_n e3_p e3_n ck_p ck_n o0_p o0_n o1_p o1_n ib vcc vss

* o0 keeps e0 as sampled at a rising edge of ck and o1 keeps e1 as sampled at the falling edge
* after it, and both outputs change together just after the next rising edge

* bias
xmref ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; 100 uA unit, low overdrive for 0.3 V of tail headroom at ss_cold

* estimated routes
* the input filters stand at the input edge, the o0 latches in one row and the o1 latches in the
* next with the clock trunk between them; latches abut, so their links carry no estimate
cwf0p f0_p vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf0n f0_n vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf1p f1_p vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf1n f1_n vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf2p f2_p vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf2n f2_n vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf3p f3_p vss 4.5f ; wire, 25 um from the filter to the first latch row
cwf3n f3_n vss 4.5f ; wire, 25 um from the filter to the first latch row
cwckp ck_p vss 12.6f ; wire, 70 um of clock trunk along seven latches
cwckn ck_n vss 12.6f ; wire, 70 um of clock trunk along seven latches
cwo0p o0_p vss 3.6f ; wire, 20 um from the output latch to the cell edge
cwo0n o0_n vss 3.6f ; wire, 20 um from the output latch to the cell edge
cwo1p o1_p vss 3.6f ; wire, 20 um from the output latch to the cell edge
cwo1n o1_n vss 3.6f ; wire, 20 um from the output latch to the cell edge

* input filters
* in the lane the 1 GHz clock crosses only 3 to 25 ps before e0 and e1 change, so every input
* passes an RC of about 95 ps (300 ohm source included), which gives the sampling latches their
* hold time; e2 and e3 are not kept, and a capacitor in place of a latch input loads them as e0
* and e1 are loaded
xrf0p e0_p f0_p vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf0p f0_p vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xrf0n e0_n f0_n vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf0n f0_n vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xrf1p e1_p f1_p vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf1p f1_p vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xrf1n e1_n f1_n vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf1n f1_n vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xrf2p e2_p f2_p vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf2p f2_p vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xcd2p f2_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, matches the used inputs within 5 % from 1 to 4 GHz
xrf2n e2_n f2_n vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf2n f2_n vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xcd2n f2_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, matches the used inputs within 5 % from 1 to 4 GHz
xrf3p e3_p f3_p vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf3p f3_p vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xcd3p f3_p vss cap_cmim w=1.63u l=1.63u ; 4 fF, matches the used inputs within 5 % from 1 to 4 GHz
xrf3n e3_n f3_n vss rppd w=1u l=11.28u ; 2.8 kohm, high enough to isolate the dmx12 output from the delay capacitor
xcf3n f3_n vss cap_cmim w=3.65u l=3.65u ; 20 fF, sets the delay
xcd3n f3_n vss cap_cmim w=1.63u l=1.63u ; 4 fF, matches the used inputs within 5 % from 1 to 4 GHz

* o0 sampling latch, tracks while ck is low
xra1p vcc a1_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xra1n vcc a1_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqa1d1 a1_n f0_p a1d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqa1d2 a1_p f0_n a1d vss npn13G2 Nx=1 ; smallest device
xqa1r1 a1_n a1_p a1r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa1r2 a1_p a1_n a1r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa1c1 a1d ck_n a1t vss npn13G2 Nx=1 ; smallest device, light clock load
xqa1c2 a1r ck_p a1t vss npn13G2 Nx=1 ; smallest device, light clock load
xma1t a1t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o0 second latch, tracks while ck is high
xra2p vcc a2_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xra2n vcc a2_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqa2d1 a2_n a1_p a2d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqa2d2 a2_p a1_n a2d vss npn13G2 Nx=1 ; smallest device
xqa2r1 a2_n a2_p a2r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa2r2 a2_p a2_n a2r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa2c1 a2d ck_p a2t vss npn13G2 Nx=1 ; smallest device, light clock load
xqa2c2 a2r ck_n a2t vss npn13G2 Nx=1 ; smallest device, light clock load
xma2t a2t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o0 third latch, tracks while ck is low
xra3p vcc a3_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xra3n vcc a3_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqa3d1 a3_n a2_p a3d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqa3d2 a3_p a2_n a3d vss npn13G2 Nx=1 ; smallest device
xqa3r1 a3_n a3_p a3r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa3r2 a3_p a3_n a3r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa3c1 a3d ck_n a3t vss npn13G2 Nx=1 ; smallest device, light clock load
xqa3c2 a3r ck_p a3t vss npn13G2 Nx=1 ; smallest device, light clock load
xma3t a3t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o0 output latch, tracks while ck is high
xra4p vcc o0_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xra4n vcc o0_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqa4d1 o0_n a3_p a4d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqa4d2 o0_p a3_n a4d vss npn13G2 Nx=1 ; smallest device
xqa4r1 o0_n o0_p a4r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa4r2 o0_p o0_n a4r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqa4c1 a4d ck_p a4t vss npn13G2 Nx=1 ; smallest device, light clock load
xqa4c2 a4r ck_n a4t vss npn13G2 Nx=1 ; smallest device, light clock load
xma4t a4t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o1 sampling latch, tracks while ck is high
xrb1p vcc b1_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xrb1n vcc b1_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqb1d1 b1_n f1_p b1d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqb1d2 b1_p f1_n b1d vss npn13G2 Nx=1 ; smallest device
xqb1r1 b1_n b1_p b1r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb1r2 b1_p b1_n b1r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb1c1 b1d ck_p b1t vss npn13G2 Nx=1 ; smallest device, light clock load
xqb1c2 b1r ck_n b1t vss npn13G2 Nx=1 ; smallest device, light clock load
xmb1t b1t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o1 second latch, tracks while ck is low
xrb2p vcc b2_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xrb2n vcc b2_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqb2d1 b2_n b1_p b2d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqb2d2 b2_p b1_n b2d vss npn13G2 Nx=1 ; smallest device
xqb2r1 b2_n b2_p b2r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb2r2 b2_p b2_n b2r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb2c1 b2d ck_n b2t vss npn13G2 Nx=1 ; smallest device, light clock load
xqb2c2 b2r ck_p b2t vss npn13G2 Nx=1 ; smallest device, light clock load
xmb2t b2t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

* o1 output latch, tracks while ck is high
xrb3p vcc o1_n vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xrb3n vcc o1_p vss rppd w=1u l=2.63u ; 750 ohm, 0.3 V swing at 0.4 mA
xqb3d1 o1_n b2_p b3d vss npn13G2 Nx=1 ; smallest device, 0.4 mA is ample at 1 GHz
xqb3d2 o1_p b2_n b3d vss npn13G2 Nx=1 ; smallest device
xqb3r1 o1_n o1_p b3r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb3r2 o1_p o1_n b3r vss npn13G2 Nx=1 ; smallest device, loop gain near 6
xqb3c1 b3d ck_p b3t vss npn13G2 Nx=1 ; smallest device, light clock load
xqb3c2 b3r ck_n b3t vss npn13G2 Nx=1 ; smallest device, light clock load
xmb3t b3t ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA tail, the unit's density

.ends decim
