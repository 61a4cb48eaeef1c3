# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from the
schematic unless an entry says otherwise.

## CTLE boost switch at the emitter

A thick-oxide switch at the emitters, with its gate at vcc, had only about one Vbe of Vgs and
its body 1.15 V below the source at ss_cold. A 10 um sg13_hv_nmos measured 570 ohm with its
source at 1.15 V and 1.4 kohm at 1.3 V, and a usable switch would have needed about 600 um
and 900 fF of gate. Each boost capacitor pair is now coupled to the emitters through its own
MIM capacitors, and the switch node between them is held at vss through 20 kohm of rhigh. A
thin-oxide NMOS with vdd on its gate then switches with no body effect (8 ohm at ss_cold for
84 um), and no level shifter is needed. The cost is four times the MIM area.

## CTLE pair too small

A pair of Nx=2 lost 2.5 dB a stage, because the emitter resistance (14.3 ohm a side) and the
high-injection knee (4.5 mA) sat in the signal path at 6 mA. A pair of Nx=4 (7.1 ohm, 9 mA
knee) restored the gain.

## CTLE tail mirror

A reference of one 2 um finger against tail fingers of 6 um gave 2.7 mA tails at the cold
corners. Matching the finger width (4 um) brought the tails to 2.96 to 3.04 mA.

## CTLE boost short of target

Boost capacitors of 190, 380 and 760 fF gave 14 dB of peaking for the cascade at code 7. They
and their switches were scaled by 1.4.

## Current sources in the clock buffer and divider

A thin-oxide tail under an L1-driven pair sees about 1.6 V at ff_cold, and the L2 follower
outputs reach about 1.7 V. Every current source in `clkbuf` and `div2` is a thick-oxide NMOS
of l = 1 um, because at l = 0.45 um the current moved by 15 % between 0.35 and 1.55 V of Vds.

## False duty-cycle distortion in the clock buffer bench

The first clock buffer bench read 49.45 % duty from a 50.03 % input. The pulse source began
fully unbalanced, so one transistor of the pair started about 17 K hotter than the other, and
with a self-heating time constant near 5 ns about 30 mV of offset was left at the measuring
point. The source ramps now start at the crossing, and the duty reads 50.00 %.

## Sampler offset from HBT mismatch

The kit's HBT mismatch model draws a 10 % area sigma for each instance whatever its Nx, so a
single-device data pair would give about 11 mV of offset at 3 sigma. Each side of the master
data pair is four single-finger instances, which averages the area to 5 % (about 5.4 mV at
27 C). The averaging holds only for separate instances, because `m=4` copies one drawn value.

## Sampler and demux tail current

The NMOS tails move with Vds (2.3 mA at 0.33 V against 2.7 mA at 0.65 V), so the block
currents follow the corner by -9 to +12 %. w = 10 um and l = 0.5 um keep the knee low enough
for ss_cold. A longer device at the same W/L flattened the curve only slightly.

## Balanced latch operating points

In the hold state at ss_cold and ff_cold the DC operating point of a latch often settles on
its balanced point, despite `.nodeset`. An `.ic` that started the lane's dividers from one
fixed state made the operating point fail, so the transistor dividers start from the
operating point, and the clock kicks them out of balance within a few periods. The SOA figures
come from the transient runs, not from the operating points.

## Channel section impedance

The first channel sections were sized for exactly 50 ohm and 5 ps before the loss branches
were added, and came out near 36 ohm from 4 to 8 GHz, because the loss branches carry their
own inductance and capacitance. Their effective values at 8 GHz were subtracted, leaving
220 pH and 39 fF, which gives 48 to 50 ohm from 1 to 16 GHz.

## Channel skin-effect fit

A least-squares fit of the skin pairs on fixed corner frequencies gave pairs that did not
rise steadily. The pairs are now fixed steps a factor of 4 apart in frequency.

## Garbled netlist accepted by ngspice

A channel test used a malformed resistor value (`1x3`), which ngspice accepted without error,
so the test did not raise. The garbled cases are now a truncated file, an element with too few
nodes and a wrong pin count, which ngspice rejects.

## Behavioural divider at rest

The behavioural latch that stands in for the CML latches has an exact balanced equilibrium.
In the closed behavioural lane the divider sat there, the 4 GHz clock stayed at zero, and both
outputs of each demux carried the same bits. The stand-in latch now holds a 1 mV offset in
its hold state, which starts the divider. An `.ic` on the stand-in's state was tried as well,
and ngspice crashed on it in the full lane deck.

## Demux word order

With the D1 demux on the 4 GHz I clock, its outputs updated 62.5 ps before those of D0 and
paired bit 4k - 1 with bits 4k and 4k + 2, so no instant held one word of four bits in order.
The D1 and E1 demux cells now take the inverted I clock and capture half a 4 GHz period later,
which puts bits 4k to 4k + 3 in one window in the order d4g0, d4g2, d4g1, d4g3.

## Operating point of the larger decks

The operating point of the lane deck, and of the deck that steps the data interpolator through
its codes, failed in gmin stepping, source stepping and the transient operating point, with
the kit's HBT self-heating limiter reporting NaN on the way. The many regenerative latches
left Newton's method far from any solution when it started from zero. The lane bench now
runs each leaf block's own operating point first, with its inputs decided, and gives every
node of every instance that value as a `.nodeset`. A deck whose operating point still fails is
retried with 1 nS of gmin and then with the transient operating point in 1 ns steps over 1 us.
A power-up from zero with `uic` was tried and dropped, because the bias mirrors' gates
(2 to 4 pF charged by 100 uA) took more than 10 ns to settle and the HBTs' internal nodes
could not be given initial values.

## Bench clocks held apart at the operating point

With the I and Q clocks held at opposite levels for the operating point, one HBT of each pair
started about 28 K hotter than the other (2.5 mW into 11 kK/W for one finger), which shows
as an offset that decays with the 5 ns thermal time constant. The bench clocks start at their
middle level and ramp into the first edge.

## Supply node taken for a parameter

In the lane deck, ngspice's parameter substitution turned the node `vdd` inside the cells two
levels below the deck into a separate, undriven node `{vdd}`, because the corner header also
defines `.param vdd`. The CTLE boost drivers and the interpolator's inverters were left
unpowered, so the lane ran with no boost, its eye at the sampler input was closed, and the
data clock sat 12 ps from its characterised phase. A single cell at the top level, or one
level down, was not affected. The lane bench renames the deck's top-level supply net to
`vdd_supply`.

## Word boundary of the 4 Gb/s outputs

The bench first decided the four outputs at the one instant in each 250 ps word where all four
had the most margin. The D0 and D1 demux cells update 62.5 ps apart, so each word has a long
window in which all four outputs belong to the same word and a short one in which they do
not. At ss_hot (data code 39, one UI from the tt placement) the short window won, and a
quarter of the bits compared wrong although every output stream was correct on its own. The
bench now decides the outputs on the edges of `ck2g`, where the next demux stage captures
them, and those fall in the long window.
