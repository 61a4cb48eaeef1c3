# Edge pairing

The phase detector in the logic takes kept edge j of every 64-bit group as the sample between
d250[P[j]] and d250[P[j] + 1], with P = {0, 10, 16, 26, 32, 42, 48, 58} (see the lane logic
reference, section "Phase detector"). The lane earns that pairing only through the way the
samplers, the demux tree and the edge decimator route each bit. This page gives the routing,
the clock phase that each rank takes, and the check that holds them together.

## Samplers to the 4 Gb/s streams

The edge interpolator runs 32 codes (a quarter of the 8 GHz period, half a UI) later than the
data interpolator, so each edge sample falls between the data bit of the same clock edge and
the next one. D0 and E0 sample on the rising edge of their clocks, D1 and E1 on the falling
edge. Each first-rank dmx12 puts the earlier of its two bits on q0 and changes both outputs
after the rising edge of its own clock. xxd0 and xxe0 run on the 4 GHz q clock and xxd1 and
xxe1 on the inverted 4 GHz i clock, so that between the two output changes the four d4g streams
hold four consecutive bits, a window. With bit 4w + i of the window w:

| stream | sampler | first dmx12 | carries | changes after |
|---|---|---|---|---|
| d4g0 | D0 | xxd0 q0 | bit 4w | c4q rising |
| d4g2 | D1 | xxd1 q0 | bit 4w + 1 | c4i falling |
| d4g1 | D0 | xxd0 q1 | bit 4w + 2 | c4q rising |
| d4g3 | D1 | xxd1 q1 | bit 4w + 3 | c4i falling |
| e4g0 | E0 | xxe0 q0 | edge between bits 4w and 4w + 1 | c4q rising |
| e4g2 | E1 | xxe1 q0 | edge between bits 4w + 1 and 4w + 2 | c4i falling |
| e4g1 | E0 | xxe0 q1 | edge between bits 4w + 2 and 4w + 3 | c4q rising |
| e4g3 | E1 | xxe1 q1 | edge between bits 4w + 3 and 4w + 4 | c4i falling |

Each stream that changes after c4q rising does so about 62 ps before the ones that change after
c4i falling.

## Demux tree to d250

The second rank (four dmx12_2ma, one on each d4g stream) runs on the inverted 2 GHz clock, its
ck_p pin on ck2g_n. Both edges of ck2g fall where all four d4g streams hold one window, so each
cell takes two consecutive windows, the earlier on q0. The third divider toggles on the rising
edge of ck2g, so a second rank on ck2g_p would change its outputs together with the 1 GHz edges.
On the inverted clock they change half a 1 GHz bit away from them.

The third rank (eight dmx12_2ma, one on each second-rank output) runs on ck1g, its ck_p pin on
ck1g_p, and so do c2c_clk and the decimator. A frame is four windows, 16 bits. The third rank
takes windows 0 and 1 of a frame from the second rank at a falling edge of ck1g and windows 2
and 3 at the next rising edge, after which all sixteen third-rank outputs change together. Each
output feeds one c2c_slice, whose q0 holds the earliest of its four bits, so bit b of frame f
reaches d250[16 f + b] from slice q[f]:

| frame bit b | stream | second-rank output | third-rank output |
|---|---|---|---|
| 0, 1, 2, 3 | d4g0, d4g2, d4g1, d4g3 | q0 | q0 |
| 4, 5, 6, 7 | d4g0, d4g2, d4g1, d4g3 | q1 | q0 |
| 8, 9, 10, 11 | d4g0, d4g2, d4g1, d4g3 | q0 | q1 |
| 12, 13, 14, 15 | d4g0, d4g2, d4g1, d4g3 | q1 | q1 |

The dividers and the divide-by-4 start in any state. Every combination moves the whole clock
tree by a multiple of 125 ps against the samplers, which renames the bits without changing the
table, and word alignment takes up the renaming.

## Kept edges

P[j] mod 16 is 0 or 10, the edge after the first bit of frame window 0 and the edge after the
third bit of frame window 2. Both come from E0, so the decimator keeps e4g0 and e4g1 and leaves
e4g2 and e4g3 unused (they carry a load equal to the used inputs). A rising edge of ck1g comes
at the end of window 0 of a frame on e4g0, just after the second rank has taken that window,
and the falling edge after it comes at the end of window 2 on e4g1.

| logic input | decimator output | kept stream | taken at | edge between |
|---|---|---|---|---|
| e250[2 f] (j even) | o0, slice q[f] | e4g0 | ck1g rising | d250[16 f] and d250[16 f + 1] |
| e250[2 f + 1] (j odd) | o1, slice q[f] | e4g1 | the next ck1g falling | d250[16 f + 10] and d250[16 f + 11] |

The decimator holds o0 through four latches and o1 through three, so both change after the
rising edge of ck1g that releases the frame from the third rank, and every slice sees the
same timing. With o0 one latch pair shorter, every even kept edge would reach the logic one
1 GHz period ahead of its data bits.

## Timing at the decimator

In the lane the 1 GHz clock crosses only a little before e4g0 and e4g1 change, so the
decimator delays its inputs in an RC of about 95 ps. The times below are from the divider
chain driven by the 8 GHz clock buffer, with 200 fF on each side of ck1g and the edge dmx12
loaded with 30 fF, in ps after a rising crossing of the 4 GHz i clock.

| corner | ck2g crossing | ck1g crossing | e4g0, e4g1 change | clock ahead of the change |
|---|---|---|---|---|
| tt | 27 | 62 | 77 | 15 |
| ss_hot | 33 | 76 | 79 | 3 |
| ss_cold | 30 | 70 | 78 | 8 |
| ff_cold | 22 | 50 | 74 | 25 |

The decimator bench changes e4g0 and e4g1 at the clock crossing itself, earlier than in the
lane at any corner. Moved in copies of that bench, the kept bits stayed correct with the change
38 ps ahead of the clock at tt and ff_cold (68 ps ahead gave 1 error in 32 at tt and 14 at
ff_cold), and with the kept bit starting 122 ps before the clock at ss_hot (150 ps gave 3
errors).

## Verification

The bench `pairing` (benches/pairing.py, bookkeeping in vicinal/pairing.py) runs the whole
demux tree behind the first rank: the four second-rank and eight third-rank dmx12_2ma, the
decimator, c2c_clk, and the six slices that carry frame bits 0, 1, 10 and 11 and both kept
edges. The other third-rank outputs carry a slice's input as a capacitor. The 2 and 1 GHz
clocks come from the second and third div2, driven by a 4 GHz i clock at a divider output's
level and edges, so ck2g and ck1g carry every cell they drive in silicon and the clock trunks'
route estimates. The eight 4 Gb/s streams come from one PRBS7 sequence by the first table, with
the edge sample on a transition taking the earlier and the later bit in turn, and change at the
times of the corner in the table above. The supplies ramp up from zero, because the operating
point of so many bistable stages does not converge, and the dividers' references start at 1 mA
for about 2 ns, so their thick-oxide mirrors reach their level before the first counted group. The bench finds the one
alignment of the sequence that fits every data bit at the slice outputs and counts the kept
edges that differ from the edge sent at d250[P[j]] of that alignment.

| figure | meaning |
|---|---|
| pairing_errors | kept edges at the slice outputs that differ from the edge sent at their position |
| edges_checked | kept edges compared, 8 a group over 4 groups |
| data_errors | 0 when one alignment fits every data bit read, otherwise every bit read |

| run | pairing_errors | edges_checked |
|---|---|---|
| tt, clocks from the dividers | 0 | 32 |
| ss_hot, clocks from the dividers | 0 | 32 |
| ss_cold, clocks from the dividers | 0 | 32 |
| ff_cold, clocks from the dividers | 0 | 32 |
| tt, clock pulses of 40 and 60 ps edges | 0 | 32 |
| ss_hot, clock pulses of 40 and 60 ps edges | 0 | 32 |
| ss_cold, clock pulses of 40 and 60 ps edges | 0 | 32 |
| ff_cold, clock pulses of 40 and 60 ps edges | 0 | 32 |
| tt, copy of the bench with the edge streams sent one 1 GHz period early | 14 | 32 |

With the dividers and their loads, a 9 ns excerpt of the tt deck (by hand, schematic) crosses
ck2g 35.8 ps and ck1g 86 ps after the 4 GHz i clock, against 27 and 62 ps in the table above,
so ck1g now crosses 9 ps after e4g0 and e4g1 change instead of 15 ps ahead of them. The
decimator bench kept its bits with the change up to 38 ps ahead of the clock at tt. The runs
with the dividers are those of e102bff (`signoff sim`, schematic).

The data bits of the other twelve frame positions follow the same tables through cells that this
bench leaves out.
