* differential rlgc channel, 15 dB at 8 GHz with 200 fF and 50 ohm at each end

.subckt channel in_p in_n out_p out_n ref
xside_p in_p out_p ref channel_side
xside_n in_n out_n ref channel_side
.ends channel

* one side: twenty lossy sections, then the bulk delay
.subckt channel_side a b ref
x1 a s1 ref channel_section
x2 s1 s2 ref channel_section
x3 s2 s3 ref channel_section
x4 s3 s4 ref channel_section
x5 s4 s5 ref channel_section
x6 s5 s6 ref channel_section
x7 s6 s7 ref channel_section
x8 s7 s8 ref channel_section
x9 s8 s9 ref channel_section
x10 s9 s10 ref channel_section
x11 s10 s11 ref channel_section
x12 s11 s12 ref channel_section
x13 s12 s13 ref channel_section
x14 s13 s14 ref channel_section
x15 s14 s15 ref channel_section
x16 s15 s16 ref channel_section
x17 s16 s17 ref channel_section
x18 s17 s18 ref channel_section
x19 s18 s19 ref channel_section
x20 s19 s20 ref channel_section

* rel=10 keeps the line from setting a breakpoint at every small slope change
t1 s20 ref b ref z0=50 td=100p rel=10  $ lossless bulk delay, short so the bench pre-roll stays short
.ends channel_side

* one section of 5 ps
.subckt channel_section a b ref

* series branch
l1 a n1 220p  $ 50 ohm and 5 ps at 8 GHz together with the skin pairs' own inductance
r1 n1 n2 0.7  $ 14 ohm dc over 20 sections, 1.1 dB dc loss
r2 n2 n3 0.32  $ skin pair at 0.25 GHz
l2 n2 n3 204p
r3 n3 n4 0.64  $ skin pair at 1 GHz, r doubles per factor of 4 so r rises as sqrt(f)
l3 n3 n4 102p
r4 n4 n5 1.28  $ skin pair at 4 GHz
l4 n4 n5 51p
r5 n5 b 2.56  $ skin pair at 16 GHz
l5 n5 b 25.5p

* shunt branch
c1 b ref 39f  $ 50 ohm and 5 ps at 8 GHz together with the dielectric pairs' own capacitance
r6 b d1 7.96k  $ dielectric pair at 0.5 GHz
c2 d1 ref 40f
r7 b d2 1.99k  $ dielectric pair at 2 GHz, g grows 4 times per factor of 4 so g rises as f
c3 d2 ref 40f
r8 b d3 497  $ dielectric pair at 8 GHz
c4 d3 ref 40f
r9 b d4 124  $ dielectric pair at 32 GHz
c5 d4 ref 40f
.ends channel_section
