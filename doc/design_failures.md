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

The kit's HBT mismatch model draws a 10 % area sigma for each instance whatever its Nx, and
it scales each device's emitter resistance (28.5 ohm at Nx=1) with the drawn area, so a 10 %
area error at 1.25 mA adds about 3.2 mV of Vbe on top of the 2.5 mV thermal-voltage term. The
design counted only the thermal term. With four data instances a side and a single
regeneration device a side it gave 10.24 mV at 3 sigma about the mean on the configuration's
eight seeds, over the 10 mV limit. The single
regeneration pair is the largest contributor (2.7 mV sigma, found by switching mismatch off
one device group at a time), then the data pair (2.5 mV) and the master loads (1.2 mV).

Five attempts were made, and the fifth is the design in use:
1. Five data and four regeneration instances a side with the 120 ohm loads gave 4.77 mV, but
   the aperture offset grew from -5.5 to -9.3 ps, and it was dropped.
2. Five data and four regeneration instances a side with 100 ohm master loads of 36 um2 gave
   4.88 mV on the configuration's seeds and 8.63 mV on a second draw (about 7 mV true 3 sigma),
   with 9 % more input capacitance. The front end's DC transfer deck then found no operating
   point at ss_cold with any remedy, and the crossed-corner runs lost theirs at ff_hot_lv and
   at tt, so it was reverted. With two regeneration instances a side the same deck converged
   and with one it did not, so the failure is not a simple count of devices and is not
   understood yet.
3. Five data and two regeneration instances a side were estimated at 7.5 mV from the
   sensitivities and not run through the mismatch samples.
4. Six data instances a side were dropped because the input capacitance rose by 41 to 49 %.
5. Four data and two regeneration instances a side, each regeneration instance at 1.25 mA:
   7.886 mV on the configuration's eight seeds (mean 1.50 mV, sigma 2.13 mV; `signoff sim
   signoff/lane.toml sampler --corner tt --samples 8` on 2c95a75), hysteresis 3.44 mV without
   mismatch (was 4.29). The model bench's characterisation read an aperture offset of -6.13 ps
   at tt and -7.28 ps at ss_cold (was -5.12 and -5.74) and the same sampler delay within
   0.05 ps. The front end's dc sweep at ss_cold then stopped at its second point with the
   CTLE input pair's self-heating at NaN; it converged with 500 newton iterations a point
   (`.option itl2`) and read the same transfer within 0.15 mV as the old sampler's sweep.
   Adopted.

The averaging holds only for separate instances, because `m=4` copies one drawn value.

The per-device sensitivities above add to 3.9 mV of sigma in RSS. Seeds 1 to 16 (`make
sampler-seeds`, the row's eight and eight more) read 10.39 mV as the row reads it, with a mean
of 0.42 mV, near the nominal 0.40 mV, and a sigma of 3.32 mV (9.97 mV at 3 sigma). The mean of
1.99 mV on the first eight was mostly the draw, while sigma rose from 2.75 to 3.32 mV, so the
miss is not an artefact of eight samples (see the long runs).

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

## Interpolator sign switches over the oxide limit

The sign switches are thin oxide with their gate at 0 V when off, while the idle pair's
emitter sits near 1.6 V, so |Vgd| reached 1.44 V at tt and 1.51 V at ff_cold (1.58 and 1.66 V in an
earlier version of the cell). The lane's probes once read only |Vgs| and |Vds| and counted
none of it, and now read |Vgd| and |Vgb| of every thin-oxide device as well.

Four attempts were made.

1. The switches' gate drivers were returned to the common source (n_i or n_q) instead of vss
   through an NMOS alone, so an off switch has Vgs of 0. The NMOS had only vdd - n_i of drive
   and body effect, so a gate that should have turned off stayed high while n_i idled high, and
   both switches of a pair conducted after each quadrant change (17.3 degrees of INL and 6
   monotonic violations at tt). A 300 fF gate capacitor tried against ripple dumped its charge
   into the idle n_i at each quadrant change and stalled the phase for about 1 ns.
2. A parallel PMOS, 8 um drivers and 50 uA keepers on n_i and n_q (the idle emitters took about
   1 ns to settle with 12 uA) met the limit at 108 operating points at every corner (worst
   1.21 V, Vds at ss_hot), with INL of 4.4, 8.0 and 3.2 degrees at tt, ss_cold and ff_cold. The
   whole lane's operating point then failed at tt with every remedy.
3. With the keepers back at a few uA the lane converged at tt and ss_hot but not at ff_cold,
   and pi_op counted 1776 probes over the limit at ff_cold (worst 1.50 V), because the idle
   nodes drift without the keeper. That design also matched the reference mirror's fingers to
   the tails (5 um), which left the buffer tails at 1.66 mA against 1.5 mA, because the
   reference runs in weak inversion at a lower Vds.
4. The switches, their sizes, the keepers and n_i were left alone, and the off level was raised
   instead of the drive. The switch drivers swing between vdd and vlo, about 0.35 vdd from an
   rhigh divider (39 and 21 kohm, 20 uA) held by 1 pF. A driver fed from another vdd/vlo node had
   only 0.65 to 0.8 V of PMOS drive and took 1 to 2.9 ns to turn a switch on, so each select bit
   has a full-swing minimum inverter, and every switch gate has its own driver (PMOS 6 um, NMOS
   8 um). On a first version with minimum drivers and no hold capacitors the schematic lane
   at ff_cold counted 3 breaches, |Vgb| of 1.320 to 1.330 V at the on gates, which the
   emitters' 8 GHz ripple lifted through the switch's overlap capacitance against vdd of
   1.26 V. Each gate therefore has a 150 fF MIM capacitor to vss, as the CTLE's boost gates do.
   With the extracted layout, pi_op counts 0 probes over 1.32 V at tt, ss_hot, ss_cold and
   ff_cold (worst 1.294 V, the keepers' Vds at the idle node at ff_cold, unchanged by this
   repair), the worst switch probe is 1.208 V (Vds at ss_hot), vlo is 0.402 to 0.445 V, and an
   off switch sits at Vgs of 0.09 V at ss_hot and 0.12 V at ss_cold, below threshold. The lane
   converged at ff_cold by source stepping, as before, with 0 errors in 512 bits and soa 0,
   and at tt by true gmin stepping with 0 errors in 520 bits and soa 0; the slip run at tt
   kept 0 errors and counted 73 probes over the limit, all still at the unit inverters.

A pulled-down switch gate and its hold capacitor put about 0.15 pC into vlo, which rises by
about 0.11 V at each quadrant change and returns over about 14 ns (hand deck at tt on the
schematic). The off switches' Vgs rises by as much while it returns. A quadrant's first code
puts no unit on the pair that changes sign, and bench pi on the extracted layout shows no step
out of line at the quadrant changes. Its INL is 3.03, 5.11 and 6.01 degrees at tt, ss_hot and
ss_cold against 3.46, 5.48 and 6.53 before, and 3.43 degrees at ff_cold against 2.61, with the
largest errors in the middle of quadrants 0 and 3 (codes 22 and 106). The cause of that rise at
ff_cold was not traced.

## CTLE boost gate drivers over the oxide limit

When the stages clip, the emitters' common mode moves with the data (up to 0.18 V at stage 2,
ff_cold), the switch nodes follow through the MIM capacitors, and the weakly driven gates
followed through the channel. A 50 kohm gate feed kept the inverter at its rail but let the
gate ride to 1.38 V against the body. Shunt switches to vss held the switch nodes but cost
about 110 mV of eye. Each gate now has a MIM capacitor to vss of about twice its channel
capacitance (150, 300 and 600 fF), and the front-end transients stay at or below 1.304 V.

## CTLE boost optimum at the top code

With the wire loads, a transient PRBS7 eye still grew up to code 7 at tt and ff_cold even with
two to four times the boost capacitors, because each stage clips and the clipped eye keeps
growing with boost. Peak distortion on an AC run of the loaded front end gives consistent
optima, and the boost capacitors were scaled by 1.7 (450, 900 and 1800 fF a side) so that the
best code sits at 4 to 6 at every corner. The model's boost choice divides the peak-distortion
eye by the peak signal, a ratio that the limiter leaves unchanged.

## CTLE small-signal runs biased at one level

The first front-end AC run held every transmitter bit at 0, which put stage 1 in limiting, and
the cascade read -21.8 dB at DC. The sources now sit at the crossing (vcc - 0.5 V on both
sides), which gives +1.6 dB at DC, and the integrated noise rose from 0.41 to 1.61 mV.

## Stand-in capacitor that stalled the lane's operating point

A MIM pair on cke, standing for the divider's clock input so that ckd and cke carried equal
loads, made the whole lane's operating point fail at tt with every remedy (plain Newton, 1 nS
of gmin and the transient operating point), after up to 20 minutes each. The same deck with
that pair removed converged in about a minute, and so did the deck with every other new cell.
The pair's 55 mohm series resistor on a follower output is the likely cause. cke now carries
56 um of dummy route (10 fF a side) instead.

## Divider deck at ss_hot

The div2 block deck with its real loads (four dmx12, the next divider and 36 fF of wire) found
no operating point at ss_hot with gmin, the transient operating point, the sparse solver or a
supply ramp. Its log showed the bias nets ib1 and ib2 at NaN and the kit's HBT self-heating
limiter receiving NaN in the first Newton steps. Each bias pin is fed by an ideal 100 uA source
into a diode-connected mirror that starts at 0 V, so the first step puts the pin at volts that
overflow the heating node, and gmin stepping, source stepping and the transient operating
point all start from that NaN.

The deck now sets its seven bias pins by .nodeset to their mirrors' level (0.85 V for the
thick-oxide mirrors, 0.47 V for the dmx12's) and converges at ss_hot with 550 mVppd on qi,
50.0 % duty, 87.9 degrees of quadrature and a 59 ps rise at 4 GHz, and at tt with the figures
it gave before (576 mVppd, 50.0 %, 88.3 degrees). Bench div2 measures the dividers on the
lane's own data clock path with the lane's guesses for every node. Its plain Newton still
meets the NaN at every corner, and gmin stepping (source stepping at ff_cold, as in the lane)
then converges from the guesses. At ss_hot the 4 GHz clocks swing 521 mVppd (c4i) and
540 mVppd (c4q), with 50.2 and 49.9 % duty and 88.7 degrees between them.

## Tail current of the 2 mA demux

The first 2 mA demux cell took four reference units in each tail with 750 ohm loads and drew
2.29 mA at tt (5.72 mW), because the tails sit at 0.69 V of Vds against the reference
diode's 0.44 V and carry 9 % more. The tails are now 3.56 units (w=8.9u) with 790 ohm loads,
for 2.01 mA and 0.30 V of swing.

## Operating point of the demux bench

After that resize the bench's operating point failed at tt in gmin stepping, source stepping
and the transient operating point, with three cells of undecided latches in the deck. Every
latch of the cell under test and of its two loads now gets a decided nodeset, and every corner
converges.

## Demux bench that passed on a failed run

A transient that had aborted still printed `bit_errors = 0`, because the control loops ran on
vectors that did not exist. A flag made before the run now stays 0 unless the supply measure
and the resampled waveforms exist at full length, and the deck prints 999 errors otherwise.
A cut-short run, a dead clock and swapped data (72 errors) were tried on copies of the deck.

## Slow CML-to-CMOS clock path

An 8 kohm input divider and a 120 uA comparator tail in c2c_clk gave 447 ps from the CML
crossing to ck1g at tt, and with the divide-by-4 on the rising edge the load edge sat only
about 280 ps ahead of the next shift. A 2 kohm divider and a 240 uA tail brought the delay
to 297 ps, and the counter now moves on the falling edge of ck1g, as the shift registers do.

## Slice flip-flops over the oxide limit

At ff_cold vdd is 1.26 V, which leaves 60 mV below the 1.32 V limit, and clock kicks on
storage nodes took several flip-flop styles over it. Pass-gate flip-flops with one inverter
of clock skew counted 280 breaches (up to 1.361 V). Static six-NAND flip-flops counted 882
(up to 1.51 V), because the inner nodes of the series stacks were kicked below ground. Latches
with always-on keepers counted 206 and fought the pass gates, with 24 bit errors at tt and a
divide-by-6 counter at ss_cold. Logic at 0.2 um length counted 147 (1.368 V). The cells now
use minimum, equal-width pass gates fed by balanced clock splitters (an inverter and an
always-on pass gate from one node, so both phases switch together), soft load-clock edges
and a weak private inverter into the counter's first stage, and count no breach at any
corner. The worst figure is 1.318 V at ff_cold, so any change to these flip-flops needs an
ff_cold run.

## Slice clock splitter and reset release

A weak single-stage splitter input gave 300 ps clock edges and 3 bit errors at ss_hot, and a
buffer ahead of the splitter fixed it. Releasing rst_n while the counter's masters opened
kicked a master node to 1.33 V, so reset is now released while the masters hold. In the
bench, initial conditions set on buffer outputs fought their drivers and made 1.33 V
start-up spikes; they are now set on storage nodes only.

## Interpolator codes read before they settled

The first code of a quadrant was still moving 0.3 degrees a period after eight periods,
because only the 12 uA keeper moves the idle side. A hand sweep that held each code for a few
periods read 8.4 and 11.4 degrees for the step from code 32 to 33 at tt and ss_cold, where the
settled steps are 5.4 and 7.3 degrees. The bench `pi` now starts each run at a quadrant's first
code and settles seven periods at a quadrant's first code, three at the next and one
elsewhere. The lane's characterisation measures the codes on both sides of each quadrant
change one code at a time, held ten periods, so the model's phase table and its jitter budget
carry the settled step. A deck that reached code 96 by a jump of eight codes instead of four
read its phase 1.4 ps differently at tt, and grid decks that left the quadrant-change codes to
the settled deck read the first grid code of each quadrant up to 5.5 ps off at ss_hot, which
cut the model's eye width from 0.465 to 0.264 UI. Each clock deck now steps through
neighbouring codes with the quadrant changes included, and the settled deck's readings
replace the grid's at the codes they share.
Stepping down through a boundary (32 to 31) takes about three periods to act, and the phase
first moves about 4 degrees the wrong way, most likely through the minimum inverters that
drive the sign switches; this was seen and not measured further.

The settled deck itself still reached each triple by a jump: from code 1 to 31, 33 to 63 and
65 to 95, thirty units at once inside one quadrant. With the redrawn interpolator of 327465c
the whole run of 217ced6 read a model eye width of 0.2381 UI at ss_cold against the 0.25 of
the specification, of which 5.17 ps was the step from code 95 to 96. Hand decks at ss_cold
(copies of that run's settled deck with other code sequences) showed the cause: after the
jump from 65 to 95, code 95 read 25.18, 26.40, 27.02 and 27.37 ps in four windows of 1.25 ns,
against 27.99 ps when reached one code at a time from 92, where each code settles within
0.2 ps in 1.25 ns (95 to 96 is then a 1.8 ps step); a lead-in code (65 to 94, then 95) still
left 95 1.5 ps early. A jump from 127 to 92, which moves three units between the pairs,
settled within 0.05 ps, so the slow part follows the pairs' current split and not the jump's
length in codes. The loop moves one code at a time, so each triple now runs as a deck of its
own from the operating point at its first code.

With the logic's buffers on the code lines, a code acts about two periods after its step (the
flop's edge, the buffer, the route and the unit switches), and the grid decks held each code
four periods and read it over the last two, so they read the first two periods after it acted.
In the whole run of 6211a1f the model's eye width at ss_hot fell to 0.2425 UI against 0.25:
the data-minus-edge term with its 20 degree stand-in grew from 7.92 to 11.21 ps, because the
grid read codes 4, 36, 68 and 100 from -1.80 to +0.90 ps about their common INL, while bench `pi`,
which settles each code at least a period after it acts, put them within 0.6 ps of one another.
A grid deck's record showed code 32 still moving 1 ps over the periods after it acted. Grid
codes are now held six periods.

Bench `pi` itself kept its settling of one period after each ordinary code's step, so it did
not settle each code a period after it acted, as the paragraph above assumed. A code acts 140
to 270 ps after its step, and where the output crosses early in the period the first of the two
crossings read was still the code before. At tt (extracted, tree of 3e2e931) codes 2 to 31 read
0.5 to 1.7 degrees low against the crossing one period later, and code 1 of mismatch seed 1
read 122.08 degrees where it settled near 125.3. The bench now counts each code's settling from
two periods after its step. On the tree of 05cb288 bench `pi` at tt reads an INL of 3.39
degrees (3.97 before) and `inl_difference_deg` of 0.51 degrees (2.95 before), and every code's
two crossings agree within 0.1 degree.

Each of the bench's four parts now starts one code below its quadrant, so every quadrant change
is stepped inside a run and the code below it is read twice, once as a part's first code from
the operating point and once inside the part before. The figures take the reading inside, and
`join_difference_deg` is the largest difference of the two. On 5f494cd (extracted) the joins
differ by at most 0.32 degree at tt and 0.31 degree at ss_cold, well within a code. At ss_cold
the steps across the quadrant changes are 4.71, 4.67, 4.68 and 4.72 degrees (from codes 127,
31, 63 and 95), the INL is 5.43 degrees, and the largest step, 6.22 to 6.33 degrees, is from
each quadrant's first code to its second, whose two crossings agree within 0.1 degree.

## Interpolator mismatch runs that had not warmed up

At the operating point, mismatched pairs split their current unevenly, and self-heating then
drifts the phase with a time constant of about 5 ns (131.6 to 125.0 degrees over 8 ns in one
sample). Starting the code sweep 1.25 ns and 5 ns after the operating point gave one or two
false monotonic violations at the joins of the sweep's parts and 32.7 and 29.4 degrees of INL
on one seed. A mismatch sample now runs as one part after 15 ns, with no violation.

## Interpolator mismatch

Bench `pi` gives 13.2 and 23.1 degrees of INL on two mismatch seeds at tt against 15. The
kit's mismatch library draws the emitter area of every npn13G2 with a 10 % sigma whatever its
Nx, about 2.5 mV of Vbe a device. The 200 fF across the input buffers' 267 ohm loads shrinks
the 8 GHz clock to a 0.22 Vppd near-triangle, while duty errors and offsets keep their full
gain, so 1.2 ps of duty error in the clock buffer became 7 ps at the core input on one seed
(1.3 ps with 54 fF in a diagnostic copy). The core pairs see a slope of 3.5 mV/ps, so 1 mV of
offset moves an axis by about 0.8 degrees, and the four axes move independently. With HBT
mismatch alone, INL was 16.1 to 20.6 degrees with every HBT drawn, 7.1 to 12.3 with the clock
buffers nominal and 5.5 to 8.7 with the core pairs alone. Larger devices do not lower the
simulated figure, because the kit's spread does not shrink with Nx; a steeper core input
(less filtering) or a trim would. The earlier hand run with the kit's mismatch libraries gave
22.7 and 26.2 degrees.

## Interpolator mismatch attempts

Three changes at the core input were run through bench `pi` on copies of the schematic, by hand
through `signoff sim`, with the kit's mismatch at tt on the default seed and the nominal sweep at
tt, ss_cold and ff_cold. The design in use gives 13.2, 23.1, 13.7 and 13.7 degrees on these
samples.

| change | INL with mismatch, tt | nominal INL, tt and ss_cold | nominal INL and violations, ff_cold |
|---|---|---|---|
| 100 fF across the buffer loads | 10.0, 15.5, 10.4, 10.5 deg | 5.4 and 3.2 deg | 11.4 deg, 0 |
| 1 pF coupling to the core bases, 200 fF kept | 10.2, 8.4, 6.1, 10.9 deg | 4.8 and 6.8 deg | 4.1 deg, 0 |
| 1 pF coupling with a 1 kohm bias, 100 fF | 9.7, 10.2, 6.4, 8.1 deg | 5.1 and 4.3 deg | 11.1 deg, 1 |

Halving the filter capacitor raised the slope at the core input and lowered every sample by a
quarter to a third, but one sample stayed at 15.5 degrees. At ff_cold the core then switches
too fast for the quadrant spacing, and the steps ranged from about 1 degree at the ends of a
quadrant to 7 to 9 degrees in its middle.

The kit draws the sheet resistance of each rppd with a 1.5 % sigma, so the 267 ohm loads alone
leave about 4 mV sigma of offset at the buffer outputs, on top of the buffer pair's offset and the
DC part of the clock buffer's duty error. A 1 pF MIM capacitor in front of each core base blocks
all of these. The base is biased at the buffer's own common mode through 2 kohm from the
midpoint of a 4 kohm pair across the buffer outputs. With the 200 fF kept this met the limit
with 10.9 degrees at worst, and with 100 fF and a 1 kohm bias with 10.2 degrees (8.5 degrees on
a second seed, where the design in use gives 29.5).

Neither coupled version is adopted. The coupling network needs a few nanoseconds after the
operating point to reach its running state, and the bench's nominal parts read their first
code 1.25 ns after it. The steps at the joins of the parts were therefore 7.5 and 9.2 degrees
from code 31 at tt and ss_cold, and 0.005 degrees from code 95 at ff_cold, and the data-minus-edge
INL rose from 1.3 to 13.1 degrees at tt. The 1 kohm bias shortened the settling, but the step
from code 95 at ff_cold still fell to zero and counted as a violation. In the mismatch samples,
which sweep every code in one part after 15 ns, the steps at the quadrant changes were 2.3 to
5.0 degrees in both coupled versions. The lane and its characterisation also start reading the
clock soon after the operating point. The coupled core with 200 fF met every nominal row at tt,
ss_cold, ss_hot and ff_cold, so it is the candidate: its settling must first be shortened or
allowed for wherever codes are read soon after the operating point, and the interpolator must
be redrawn, extracted and pass LVS again. None of that is done, and no lane ran with either
coupled version.

Hand decks at tt (copies of the bench's parts with the codes held, 15 ns) found the cause of the
settling. The operating point and the running state both leave no differential at the core
bases, but the bench clocks start from their middle level on a rising edge, and that first half
period puts about 15 mV ns of differential onto the coupling capacitors. Only the bias network
takes it off. With 1 pF and 2.3 kohm (about 2.5 ns with the buffer load) both core bases
jumped to -4.4 mV and still read -1.1 mV after 5 ns, and code 0 read 1.4 degrees off its 3 ns
phase at 1.25 ns. The charge scales as one over the network's time constant and decays over
it, so the adopted design makes it short: 250 fF and 330 ohm (about 0.2 ns), with the buffer
tails at 1.9 mA and their loads at 240 ohm to recover the swing that the smaller capacitor
divides away (0.207 Vpp at the core base, 5.9 mV/ps against 4.6). On the schematic, the first
code of each part then reads within 0.4 degree of its phase 3 ns later at tt, ss_cold and
ff_cold and within 0.8 degree at ss_hot, the steps at the parts' joins are 3.0 to 4.0 degrees at
tt (5.1 to 6.1 in the design before) and 1.8 to 2.1 at ff_cold, and the four mismatch samples at
tt give 8.83, 8.36, 5.80 and 10.58 degrees. At ss_cold and ss_hot the step from code 31 stays
the largest (6.5 and 6.0 degrees, against 9.0 and 8.0 before), which the hand decks put on the
quadrant change itself and not on the settling.

The coupled core is drawn with its four capacitors over the switch row (LVS matched, 233
devices). Extracted, and with the hold capacitors of 300 fF then in use, bench `pi` at ss_hot
read the first code of every part about 3 degrees late at 1.25 ns (a monotonic violation from
code 0), so its parts now read their first code 2.5 ns after the operating point. With the hold
capacitors back at 150 fF the four mismatch samples at tt give 9.11, 12.26, 5.98 and 7.85
degrees, and the nominal INL is 3.93, 4.99, 6.01 and 4.42 degrees at tt, ss_hot, ss_cold and
ff_cold with no monotonic violation (hand runs on the tree of 6211a1f).

## Decimator hold time

With no input delay, the lane leaves the 1 GHz clock only 3 ps (ss_hot) to 25 ps (ff_cold)
ahead of the change of e4g0 and e4g1. Active input buffers as the delay needed thick-oxide
tails, because their emitters sit near 1.7 V at ff_cold, and with those tails the operating
point did not converge. Every decimator input now passes a passive RC (2.8 kohm rppd and
20 fF cmim, about 95 ps with the 300 ohm source), which costs no current. An RC of 2 kohm
passed with the data 40 ps ahead of the clock at tt but gave 13 errors at 58 ps.

## Decimator bench loads and start

With dmx12_2ma inputs as the decimator's load, the transient stopped at 10.2 ns (time step too
small) at ss_hot and ff_cold, so real c2c_slice inputs load it now. One version of the bench
printed no errors after an operating point that failed at ss_cold. Its supplies now ramp up
from zero with initial conditions, and a bit counts as an error unless its comparison runs and
agrees. The joint pairing deck's operating point had not converged after 10 minutes of
stepping and uses the same ramp.

## Drawing the interpolator

The first full layout stretched the strips and bars of each multi-finger device by its total
width instead of the finger width, so the gate and drain bars of the tails and switches ended
about 115 um from their devices, and LVS counted 213 NMOS against 139. The strap onto the hold
capacitor's top plate overlapped it by 0.54 by 1.04 um, which the deck reads as TopMetal1
narrower than 1.64 um (TM1.a), and the inner Metal2 pads of the via stacks were below the
0.144 um2 minimum area (M2.d). Each Nx=2 core device is drawn as two of the kit's npn13G2
cells, which LVS merges back into one.

## Lane operating point with the drawn interpolator

With the extracted interpolator, the lane's operating point at ff_cold failed dynamic gmin
stepping and then spent over half an hour in true gmin stepping, so the bench ran out of its
60 minutes. A transient operating point failed at once (the HBT temperature limiter took NaN).
Initial conditions on every guessed node converged in two minutes but left slow nodes (the
CTLE switch nodes behind their MIM capacitors, the self-heating) away from their true levels
for nanoseconds, and probes read up to 0.22 V more in the first 50 ps. Initial conditions on
the latch nodes alone did not converge within seven minutes of gmin stepping. Turning gmin
stepping off, so that a failed plain Newton goes straight to source stepping, found the true
operating point in under two minutes at ff_cold, but at tt source stepping had not converged
after nine minutes where gmin stepping takes under two. The lane deck therefore turns gmin
stepping off at ff_cold only, and every deck tries source stepping as its first remedy after
a failed operating point. Earlier, at tt with the schematic interpolator, the lane's operating
point failed with every remedy then in use at data code 39 and converged at 38.

With the operating point found, the extracted lane still ran its transient for 38 minutes
at ff_cold against 31 with the schematic interpolator (48 minutes of bench in all), because
the extracted netlist writes every finger of a multi-finger MOS as a device of its own (280
thin-oxide devices in each interpolator against 173) and the model evaluation dominates the
run. With its characterisation that passed the 45 minutes of a whole run, so for a while the
lane configuration kept the schematic interpolator and the extracted lane stood as a hand run.

The benches now simulate each group of extracted fingers that share their four nets, model,
length and finger width as one call with the summed width, the finger count as ng and the
summed areas and perimeters of each side (`vicinal/fingers.py`), the form in which the kit's
MOS model takes an extracted multi-finger device. The coupling and ground capacitances stay
as extracted. The 280 thin-oxide fingers of the interpolator become 173 calls, and part 0 of
bench pi at tt ran in 36 s against 55 s finger by finger, with output crossings within 0.43 ps
of the finger-by-finger run (0.1 to 0.3 ps at most codes). The cause of that difference was
not traced. The extracted lane at ff_cold then took 28 minutes of bench
by hand (3.75 of them characterisation) and gave 0 errors in 512 bits and 735 mVppd, so the
lane configuration simulates the extracted interpolator.

In the whole run of e2e08e0 the logic trained data code 39 at tt again (38 in the run before
the settled quadrant-change codes entered the characterisation). There the schematic lane's
operating point failed with plain Newton and gmin stepping, with source stepping and with 1 nS
of gmin, and a transient operating point was being tried when this was written, so the tt
lane gave no figure.

The cause was in the guesses, not the codes. The bias pins were left out of the node guesses
as supplies, so each bench reference current of 100 uA started into a node at 0 V, where the
mirror's reference HBT conducts nothing. The first Newton step then put those nodes at many
volts, the HBT self-heating read NaN, and whether gmin stepping recovered from there changed
from one data code to the next. Op-only copies of the lane deck at tt showed it: plain Newton
with gmin stepping converged at codes 36 and 38 and not at 39, noopiter with a gmin factor of
4 at 36 and 39 and not at 38, and four such starts converged in 2 of 12 tries at codes 32 to
34. With every bias net guessed at its block's own level the op-only copies converged at all
eight codes from 32 to 39 at tt (about 30 s each), ss_hot and ss_cold (2 and 0.3 minutes), and
the tt lane at code 39 gave 0 errors in 516 bits and 692 mVppd (hand run through signoff sim). The characterisation decks, which converged at every corner, keep their guesses as
they were.

At ff_cold the lane deck keeps source stepping without the bias guesses. There the op-only
copies are a poor guide: they failed with source stepping at codes 32, 35, 37 and 39 (boosts
2 and 2) and at code 45 (boosts 1 and 5), with or without the bias guesses, while the lane
deck itself, whose operating point starts its transient, converged by source stepping on its
first attempt at code 45 with boosts 1 and 5 (hand run through signoff sim, 22 minutes of
bench in all). The deck no longer repeats source stepping as its next remedy.

## Interpolator oxide stress while its codes move

With both interpolators turning 64 codes in steps of 4, the lane at tt counted 143 thin-oxide
breaches against 4 with the codes held, all in the interpolators. The sign switches reach
1.53 V (|Vds| of xm3 in the edge interpolator) and 1.50 V of |Vgd|, the unit inverters
overshoot their rails by 0.13 to 0.15 V (|Vds| of 1.32 to 1.35 V), and the unit switches that
they drive reach 1.33 V of |Vgb|. The minimum inverters were sized for a static code, while
the logic steps the codes once a word cycle. A run with 60 ps code edges, to tell edge rate
from the circuit, found no operating point. After the sign switches moved to vlo, the slip run
still counted 71 to 73 breaches and bench `pi` 14 and 93 at tt and ff_cold, all at the unit
inverters.

The benches drove the codes from ideal sources with 20 ps edges through 1 kohm, which is
faster than the logic can drive them. Every code line that moves now comes from the kit's
sg13g2_buf_2, whose input is a flop's 50 ps edge, along 200 um of Metal3 (103 ohm, 36 fF). A
line that holds its level stays a 1 kohm driver at rest. Four steps followed, at ff_cold with
bench `pi`, whose new stepping run moves the codes in steps of 4 round the circle, in steps of 1
across each quadrant change and by a reset's jump from 95 to 0.

1. The drivers alone, on the extracted cell of 327465c: the code sweep counted 0 breaches
   against 93, worst 1.306 V. The sweep never crosses a quadrant, and the stepping run counted
   10: the minimum select inverters (xm5 to xm8) rode 0.09 V over vdd (quad0_x at 1.349 V) and
   0.07 V under vss, the on switch gates reached 1.328 V of |Vgb|, and the unit inverters 1.305
   to 1.308 V of |Vds|.
2. Select inverters four times and unit inverters twice the minimum, schematic: 1 breach, the
   on gate quad1_b at 1.325 V of |Vgb| and the unit inverters at 1.293 to 1.299 V. An on gate is
   lifted through the 40 um switch's channel capacitance when the units leave its common node.
3. Step 2 with the switch drivers' PMOS doubled to 12 um: 3 breaches, worst 1.334 V, so a
   stronger pull-up is not the cure.
4. Step 2 with 300 fF hold capacitors instead of 150 fF: 0 breaches, worst 1.305 V on the
   schematic, and redrawn and extracted 0 at ff_cold (worst 1.297 V). The whole run of 8cfecdc
   then lost two met rows: the model's eye width at ss_cold fell from 0.363 to 0.188 UI (0.333
   to 0.253 at ss_hot), and the slip run at tt read 2 wrong edge bits at the start of the late
   stretch. The larger hold capacitor puts twice the charge into vlo at each quadrant change
   (about 0.28 V on its 1 pF), and the off switches leak while vlo returns over about 14 ns, so
   the phase after a quadrant change settled late: the characterisation read code 33 later
   than code 36 at ss_hot. The hold capacitors are back at 150 fF.
5. Step 2 with the core bases AC-coupled (see the interpolator's mismatch attempts), extracted:
   bench `pi` counts 0 breaches at every corner in the stepping run and the sweep, worst 1.319 V
   at ff_cold (the on gate quad1_b's |Vgb|, under 1 mV inside the limit), and `pi_op` 0 at every
   corner (worst 1.26 V). This is the cell in use. A larger hold capacitor needs a stiffer vlo
   first, which was not tried.

The buffers on the code lines cost two bench repairs. Bench `pi`'s first part at ss_hot found
no operating point with any remedy (a singular matrix at top_i), and converged once the
buffers' nodes had a guess at their first level. The slip run at tt (on the cell of 327465c)
counted 2 wrong edge bits, both in the first word of the late stretch 130 ps after its 12-bit
guard, because the edge code's jump of 32 codes across a quadrant now reaches the cell about
70 ps after the flops' edges. The guard is 16 bits, and the same record then reads 0 errors.

## Shared decks that were not shared

The whole run of d6340a1, the first with shared characterisation decks, shared none between
the lane and model benches. signoff heads each bench's netlist with a comment line that names
the bench, so every deck's hash differed, and each model bench ran its own characterisation
(7.1 to 8.7 minutes). The run of 1b0d921 added the slip bench as a bench of its own. signoff
starts a bench when earlier rows' benches free their places, and the slip rows come last, so
after 22 minutes the slip bench had not started and the run was stopped. The hash now leaves
out comment lines, and the lane bench at tt makes the slip run beside its own lane run, as it
did before the slip run was taken out of whole runs.

## Receiver pin sweep behind the transmitter's source resistance

The IBIS bench's DC sweep was moved from an ideal source on the pin to a source behind the
transmitter's 50 ohm, with the pin voltage read at the pad. At ss_hot the bench then stopped
because the pin voltage did not rise along the sweep: two points 5 mV of source apart read
-1.31586 V and then -1.31630 V at the pin. At the default reltol of 1e-3 the solver's current
tolerance at 0.133 A is about 0.13 mA, which the 50 ohm source turns into about 6.5 mV at the
pin, more than one step. The sweep deck alone now sets reltol to 1e-5, and every corner sweeps
with a rising pin voltage and the tt figures unchanged to the fourth digit.

## Interpolator unit switches over the oxide limit at bcs resistors

The crossed-corner sweep's `pi_op` (108 operating points, extracted interpolator) counted 1848
thin-oxide probes over 1.32 V at ff_hot_lv and ss_bcs against 216 at tt, ss_cold_hv, ff_wcs, sf
and fs. The 216 were the sign switches, which now rest at vlo: on the interpolator of 327465c
the sweep counts 1584 at ff_hot_lv and ss_bcs, all from the idle node, and 0 at the other
crossed corners. The idle-node breaches were traced in three attempts.

1. The operating points were read at weights 0 and 32. With every unit steered to one side, the
   idle common node (n_i or n_q) carries only its 12 uA keeper, which flows from the core
   emitters through the two 50 kohm rhigh resistors (xr7 to xr10). The node sits 0.284 V under
   the emitters at ss_bcs (1.349 V) and 0.273 V at ff_hot_lv (1.334 V), against 0.394 V at tt
   (1.215 V) and 0.50 V at the wcs corners. The 64 weight-unit steering switches and the two
   keepers read that node against a gate or source at 0 V in 24 states each (1584 breaches),
   and the sign switches read it in 12 more states each (48).
2. Scratch corner ss MOS, bcs HBT and capacitors, typical resistors, 27 C: 216 breaches (sign
   switches only), n_i 1.247 V.
3. Scratch corner tt with bcs resistors only: 1848 breaches, n_i 1.323 V. A run of `pi_op` at
   the locked ff_cold corner (bcs resistors at -40 C) counts 216, with n_i at 1.294 V (0.367 V
   under the emitters), 26 mV inside the limit.

Cause: the rhigh drop that holds the idle node down shrinks at the bcs resistor corner and at
high temperature, and nothing else holds the node. Fix, not tried here: hold the idle node
below 1.32 V at the bcs corner (for example a keeper current or resistor sized for bcs rhigh at
105 C), which must be weighed against the keeper attempts already recorded under the
interpolator's sign switches (50 uA keepers stalled the lane's operating point).

The interpolator with AC-coupled core bases (6211a1f and later) passes: `pi_op` at all seven
corners of the sweep on bbef5de (`python3 benches/crossed_corners.py --bench pi_op -j 3`) counts
0 probes over 1.32 V, the largest 1.26 V at ss_cold_hv, a CMOS rail. The idle node's level in
that sweep was not read, so which change of the cell moved it is not shown.

## Clock buffer deck without an operating point at ss_bcs

`clkbuf_tran` (schematic) finds no operating point at ss_bcs: gmin stepping, source stepping and
the transient operating point fail, with the reverted sampler in the loads. It converges at the
six other corners (0.551 to 0.607 Vppd on ckd). Three attempts:

1. Load bisection at ss_bcs (op only): the clock buffer alone and with the divider converge
   (out_p = out_n = 1.470 V); with one sampler, two samplers and the divider, the whole ckd side or
   the whole cke side, it fails.
2. One sampler alone with an ideal clock at that crossing level (1.4704 V on both clock inputs)
   converges at ss_bcs and at tt (master 2.500 / 2.208 V at ss_bcs). The one-sampler deck with
   `.nodeset` at those levels crashed ngspice (exit 139, segmentation fault), so no figure.
3. Kit corners on the one-sampler deck: ss MOS with typical resistors, capacitors and HBT
   converges, ss MOS with bcs resistors and typical HBT converges, ss MOS with the bcs HBT card
   alone fails, tt MOS with the bcs HBT card (alone, or with bcs resistors and capacitors) fails.
   The whole deck fails at ss MOS with bcs resistors and capacitors and the typical HBT card,
   and with `.option noopiter` at ss_bcs.

Cause: a fragile operating point of clock buffers loaded by samplers with the clock started at
its crossing, lost with the bcs HBT card (one sampler) or with four samplers at ss MOS; no single
block is at fault, and the sampler alone converges. Fix: a transient from `.ic` on every bias,
tail and latch node (see the clock buffer and dmx12 decks at ss_bcs with their fixes, below).
The lane clocks eight samplers from clock buffers, so its own operating point at a bcs HBT
corner with nominal supply is at the same risk (not run).

## dmx12 deck without its clock-low operating point at ss_bcs

`dmx12_op` (schematic) at ss_bcs converges with the clock high (Vce 1.154 V) and fails with the
clock low. Three runs:

1. The same deck with `.option noopiter`: both states converge (Vce 1.154 V in each, least tail
   0.678 V), outputs balanced in both states.
2. The clock-low point run first (no clock-high op before it): fails, so the failure is not the
   previous solution as a start.
3. The clock-low point with the typical HBT card at ss MOS and bcs resistors and capacitors:
   converges (Vce 1.176 V, least tail 0.643 V, outputs balanced).

Cause: the first Newton pass of the clock-low point with the bcs HBT card. Fix: `.option
noopiter` in the deck, as `pi_op.py` sets, together with failing a state whose output swing is
under 0.25 V (the deck lands on balanced outputs at ss_cold_hv, ff_wcs and fs, and with
`noopiter` at ss_bcs). `.option noopiter` is now in the deck (see the clock buffer and dmx12 decks
at ss_bcs with their fixes, below).

## The logic's slow-corner setup slack in the stock flow

The flow routed the logic with no violation and met five of its six rows, but the slow-corner
setup slack was -0.768 ns on a path of about 36 cells. The path ran from the acquire-gain
select through the loop filter's sum and the code stepper to the code registers behind w_d and
w_e, and it was already -0.70 ns after synthesis. Attempts 1 to 3 changed only the flow, and
attempts 4 to 7 changed the RTL.

1. Setup repair without buffer moves: -0.768 ns at the slow corner after routing. The path
   lay in the RTL, so repair could not shorten it enough.
2. Arithmetic swapping in synthesis: -8.83 ns after floorplan. Dropped.
3. Synthesis against the slow Liberty, with padding: -1.310 ns. Dropped.
4. A register on the loop filter's move (delta), between the filter and the code stepper.
   The slow corner timed on the synthesised netlist with ideal clocks and no wires went from
   -0.703 ns (the unchanged RTL, same measurement) to +0.829 ns for clk125. After global
   routing the flow's repair left -0.524 ns (w_d[14] from filter.delta[10], both corners in
   one session). Most of the path now lay in the stepper: the step, the 6-bit position adder,
   32 - s for odd quadrants and the thermometer decoder, about 4 ns of the 8 ns word.
   The run was stopped in detailed routing.
5. The move register, and weight registers that take a step by shifting their own contents,
   so no decoder of the next position follows the step. CORE_UTILIZATION was lowered from 55
   to 40 % in the hope of a shorter detailed routing. After synthesis w_d had +1.78 ns. After
   global routing the worst slack was -0.956 ns before repair and -0.287 ns after it. The
   error count of a word (word_errors, 128 bits counted from the word register) and the
   alignment compare (sequencer.candidate) had joined the code registers among the worst
   endpoints, because the larger die lengthened every path that gathers the 128-bit word,
   whose registers sit at their output pins. Detailed routing was not faster. Stopped in
   detailed routing.
6. Attempt 5 back at 55 %, with the word's error count summed over two words (eight counts of
   16 bits registered, then their sum, and the count enable delayed with them). After global
   routing the worst slack was -0.169 ns (w_e[5]) before repair and -0.052 ns after it,
   because repair on the worst 5 % of the 34 failing endpoints stopped after two of them.
   Stopped in detailed routing.
7. Attempt 6 with SETUP_SLACK_MARGIN = 0.1 ns and TNS_END_PERCENT = 100, so repair works on
   every failing endpoint and aims above zero. After global routing the repair reached
   +0.101 ns (both corners in one session) in 50 s, with no setup violation left, and the
   worst hold slack was +0.09 ns. The run reached the third
   iteration of detailed routing (5206 violations after the first, 2694 after the second)
   and was stopped by the bench's 45-minute time-out. The same logic and settings, run again
   by hand on four threads (commit ac12d42), routed with 0 violations after four iterations
   and met every row: setup +0.628 ns and hold +0.077 ns at the slow corner, setup +2.923 ns
   and hold +0.073 ns at the fast corner, one corner to a session on the final layout, with a
   5 % derate. That run's steps took 60.7 minutes (53.6 of them the detailed-routing step)
   on a machine shared with a whole CI run.

The fix is in the RTL: the move register (one word of loop latency, D = 4 words from a word's
last sample at the test parameters), the shifted weight registers (bit-exact with the old
decoder) and the two-step error count. The logic bench gives the same results with and
without the shifted weights.

Detailed routing is where the flow's time goes. It lists no default via for Via1 and skips the
LEF58 enclosure rules without a cut class, and its first iteration leaves 4,000 to 5,200
violations (mostly Metal2 shorts and spacing) on about 10,300 nets at 55 % utilisation, 40 %
being no better, although global routing ends with no overflow and 24 % of the routing
resource used. The iterations left 5206, 2694, 51 and 0 violations, and detailed routing took
52 minutes (68 CPU minutes) of the 60.7-minute run, so a whole run could not hold the flow,
and bench `flow` was not in the configuration. The next section gives its causes and the
attempts that cut the run to 16.9 minutes.

## The logic flow's detailed routing time

The stock flow routed the logic with no violation, but detailed routing took 52 minutes (67.7
CPU minutes) on four threads and the whole run 60.7 minutes (the sum of its steps, 3640 s),
beside a whole CI run. Global routing ended with no overflow, yet the first iteration of
detailed routing left 5206 violations (2105 Metal2 shorts, 1360 Metal2 spacing), then 2694,
2358, 51 and 0. Global routing gave Metal2 49 % of the demand and Metal4 and Metal5 only 7 %
and 2 %, while every pin is reached through a Via1 and a Metal2 pad of minimum area (0.72 um
long) in a band across each row, which global routing does not count. Attempts 1 and 2 reran
global and detailed routing from the hand run's clock tree.

1. Layer adjustments Metal2 0.7, Metal3 0.4, Metal4 0.1 and Metal5 0.1: 2683 violations after
   the first iteration (7.7 CPU minutes against 20.7) and 671 after the second.
2. Metal2 0.85, Metal3 0.5, Metal4 and Metal5 0.15: 2104 after the first iteration (7.8 CPU
   minutes), 110 of them Metal2 shorts. Of the 490 same-net Metal2 spacing markers, 406 were
   0.175 um notches between a Via2 pad (0.21 um wide, above the 0.20 um wire) and a Metal2 jog
   one Metal3 track (0.42 um) away.
3. Attempt 2 in a whole run: 2132, 347, 246 and 0 violations, then one antenna diode and a
   second routing. 19.6 minutes on three threads, every row met, slow-corner hold +0.006 ns.
4. Attempt 3 with one site of padding on each side of every cell: pin access fell from about
   4.3 to 0.5 CPU minutes each of the three times it runs. 2305, 251, 163 and 0 violations.
   16.9 minutes on three threads (20.5 minutes at a load of 8 in the bench run), every row
   met.
5. Attempt 4 with the Metal3 tracks half a pitch (0.21 um) off, rerouted from attempt 4's clock
   tree, to move the Via2s off the Metal2 jogs: 1779, 138, 71 and 0 violations with no antenna
   repair after routing, but 21.3 routing CPU minutes against 18.8 (at a higher load), and 232 of the first 1779
   markers were still 0.175 um notches, because the router puts Metal2 jogs on the Metal3
   grid too. Not adopted.
6. Attempt 4 with the CUGR global router (-use_cugr): 3765 violations after the first
   iteration (10.6 CPU minutes), 51 nets whose guides miss a pin, and 11 % more wire. Dropped.
7. Attempt 5's tracks in a whole run: 1850, 224 and 114 violations, then 9 Metal3 spacing
   markers that stayed from the fourth iteration to the sixteenth. Stopped after 24.7
   minutes. Dropped.

The fix is in `flow/fastroute.tcl` (the layer adjustments of attempt 2) and the cell padding.
The platform's tracks were not tried in a run, because they leave 78 % of the signal pins
without an on-grid Via1 against 7 % on the project's tracks. Detailed routing still needs four
iterations, with the Via2 notches among the markers that the first leaves, and the whole run
does not reach 12 minutes.

With these settings the flow needed 40 to 46 CPU minutes on a machine with 8 MB of L3 cache,
more than a whole run had room for, so bench `flow` stayed out of the configuration. On a
machine with 32 MB it took 21.6 CPU minutes and 7.7 minutes on four threads with the figures of
attempt 4 (by hand on 5222f11), and the whole run of 5222f11 took 30.2 minutes without it, so
the bench is now in the configuration and its six rows are judged in CI.


## AMI receiver that did not run as shipped

The `.ami` named a parameter file, `vicinal_model_params.txt`, that no part of the model
shipped, so AMI_Init returned 0 with its defaults and an integrator had nothing to run. The
library now carries the typ, min and max parameters of the model bench runs at tt, ss_hot and
ff_cold (generated into `model/vicinal_rx_corners.cpp`, naming each run) and the `.ami` selects
them with `corner`. AMI_GetWave also read one sample past its history when neither stage had a
delay (boosts 3 and 2 at tt, and 4 and 4, the `.ami`'s defaults); a build with
`-D_GLIBCXX_ASSERTIONS` aborted there. The newest sample is now passed alone when the delay
leaves no fraction.

## Data-minus-edge INL taken on the wrong pair and on one curve

The budget paired the edge interpolator 32 codes below the data interpolator, where the logic
drives it 32 codes above, and the model bench passed the data curve for both, so neither the
edge interpolator nor mismatch entered the term (0.54 ps at tt in the whole run of fcc3f02). Data
at +10 degrees on code 40 with edge at -10 degrees on code 72 gave 3.47 ps where 6.94 ps is
right. The pairing is fixed, and until bench pi prints the curves of its worst mismatch sample
the edge curve is the data curve with a 20 degree stand-in mismatch shaped to widen the
difference fully. At tt the term is 7.49 ps and the eye width 0.415 UI (was 0.510).
The stand-in is gone. The budget now adds the deviations of two mismatch samples of bench `pi`
(make pi-seeds on 5f494cd, extracted, data seed 2 and edge seed 1) to the corner's own curve,
and bench `model` at tt on af43a1f read 12.39 ps for the term, 27.97 ps of DJ and an eye width
of 0.3267 UI (0.409 UI with the stand-in). The pair's own curves differ by 38.20 degrees peak to
peak, nearly twice the stand-in's 20 degrees. The other corners were not run with the pair.
With that term the whole run of 217ced6 read 0.2381 UI at ss_cold, below the 0.25 of the
specification; the larger part of the miss was a misread quadrant step (see the interpolator
codes read before they settled).

## Logic bench codes one ck250 cycle late

`tb_logic.sv` called `model_cycle` on each falling edge with the codes that the logic had driven
at the rising edge before, and the model applied them from the next rising edge, one ck250 cycle
after the chip. The loop latency stated in doc/logic.md (8 cycles, D = 4 words) carried that
cycle. The model now takes the codes for the present edge and the next edge in two calls, and
the chain is 7 cycles (3.5 words).

## Lane transients that ran one block state together

The whole runs of aff2bec and 217ced6 lost the lane bench at ss_hot: "states/ctle_010/state.sp:
ngspice exited 1". The two lane transients of a bench (and at tt the slip run) build their
decks in threads of one process, and each asks for the operating points of the same blocks.
The cache of block states was checked under a lock that was let go before the run, so two
threads ran the same state deck into one folder at once, and one read a file that the other
was writing. Each block state now has a lock of its own, the cache is checked again under it,
and a test asks for one state from four threads and counts one run.

## Whole runs over 45 minutes

The whole runs of a96cfdc (3306 s), aff2bec (3097 s, its ss_hot lane lost) and 217ced6 (2927 s,
the same) ran over the 45 minutes a whole run may take, on a machine whose 8 cores share 8 MB of
L3 cache. The lane transient was the long pole: one run of 550 bits a corner at 3.8 CPU seconds
a bit, in a bench of 47 to 54 minutes. Three changes:

1. One bench a core instead of sixteen at once: 52.6 minutes against 41.9 in the same
   conditions, because the interpolator benches held places while the lanes waited. Dropped.
2. Each lane's 512 counted bits as two transients of 256 side by side, each with its own
   pre-roll, and the slip run's code steps every 0.5 ns (463 bits): the lane benches took 42 to
   45 minutes in the run of 217ced6, which was still over, with 370 CPU minutes in all.
3. The same plan on a machine with 32 MB of L3 cache: the whole run of 5222f11 took 1809 s and
   231 CPU minutes, with a lane transient at 2.1 to 2.6 CPU seconds a bit, although the model
   bench now runs its own characterisation (about 40 CPU minutes more). The run of e859cf6,
   with bench `flow` added at niceness 10, took 2167 s and 249 CPU minutes.

The cause was CPU time, and the transients' CPU time per bit depends on the machine's cache by
about 1.6 times, so a whole run on a machine like the first would most likely still run over 45 minutes (not
run there since); the runs of record are those of 5222f11 and e859cf6 (doc/cpu_plan.md).


## Model eye below the lane's at every corner

In the whole run of 884715e the model's inner eye at the sampler input read 16.4, 15.8, 19.0
and 18.0 % below the transistor lane's (tt, ss_hot, ss_cold, ff_cold), and it had been below it
in every earlier run. Each CTLE stage of the model ended in L tanh(y / L), with L from a fit of
L tanh(G vin / L) to the stage's DC sweep in which G was free. At tt that fit gave the first
stage G = 1.318 and L = 0.465 V, while the sweep's slope at zero is 1.142 and the AC fit's gain
is 1.11. The model paired that L with the AC gain, so at 0.26 V and 0.39 V of input its first
stage gave 0.256 V and 0.340 V where the sweep gives 0.290 V and 0.398 V. The degenerated pair
stays near linear up to a sharp knee at 0.422 V, which no tanh follows, so the tanh squeezed
the levels of the inner eye that the stages pass nearly unchanged.

The candidates were separated on the saved waveforms and characterisation of 884715e at tt
(model against schematic) and with two step decks of the front end at the lane's boosts:

| check | result |
|---|---|
| model against the lane's sampler input, same bits | best lag 0.0 ps, a sent 1 sampled at 312 to 439 mV against 370 to 435 mV |
| both eyes against the sampling instant, -12 to +12 ps | model 13 to 20 % below from -3 to +12 ps, its largest eye (655 mV) 12 % below the lane's (747 mV) |
| eye measurement | one function, the same 512 instants and the same bit labels for both |
| model without limiters | 832 mV, 11 % above |
| 0.2 V step at the transmitter through both stages | settled levels within 0.5 mV, midpoint crossing 1.2 ps apart |
| 2 V step (the bench transmitter's swing) | first stage settles at 412 mV, model 363 mV with the tanh |
| tanh with its gain held at the sweep's slope (all corners) | 12 to 15 % below |

The gap was neither in the instant, the linear response nor the measurement, but in the
limiter's shape. Each stage is now limited by its own DC sweep, taken as a table of output
against linear output (Receiver model, Signal path). On the saved characterisation and
transistor waveforms of 884715e the model's eye then reads 2.1, 4.2, 3.2 and 1.8 % below the
lane's at tt, ss_hot, ss_cold and ff_cold, and at 2 V the model's first stage settles at 410 mV.
A fresh lane bench at tt on 2871ea9 (`signoff sim signoff/lane.toml lane --corner tt`) read the
lane's eye at 746.51 mV and the model's at 738.52 mV, 1.07 %, with every other row of the bench
met. There the logic, trained on the new model, chose data code 45 in place of 46.
What is left is mostly timing. The model's largest eye (752 mV at tt) comes 3 ps before the
lane's instant, because a static limiter does not carry the extra delay of a stage driven into
its knee (5.3 ps at the sampler input for the 2 V step). The second channel of the same loss,
which read 15.9 % at tt, was not run again. The AMI receiver's built-in corners were generated
again from model bench runs on 56a46de at tt, ss_hot and ff_cold, so they carry the tables too.

## Second demux rank's clocks without their loads

The lane top loads ck2g and ck1g with 100 um of route each, and the lane and div2 benches hung
eight dmx12 on ck2g, one on each 4 Gb/s output, and nothing on ck1g. In silicon ck2g drives
div3 and the four dmx12_2ma of the second rank, and ck1g the eight dmx12_2ma of the third
rank, the decimator and c2c_clk (Edge pairing, section "Demux tree to d250"), all from one
0.6 mA div2 follower. The demux and pairing benches drove both clocks from pulses with 30 to
60 ps edges.

The lane and div2 benches now hang those cells behind the lane's outputs, biased on a supply
of their own (`decks.second_rank`): the second rank on d4g0..3 and the inverted ck2g, the
third rank on the second rank's outputs and ck1g, the decimator on e4g0..3 and ck1g, and
c2c_clk on ck1g, held in reset so that its counter rests in a decided state. The clock trunks
carry 150 um (ck2g) and 300 um (ck1g) of Metal3 estimate and every net between the cells
100 um. The slices are not simulated, and their inputs (4 fF) and clock gates (3 fF each, 18
slices) are capacitors. The lane top itself still ends at the first rank.

Bench div2 with these loads (`signoff sim signoff/lane.toml div2`, one corner at a time,
schematic with the extracted interpolator, on 6a1c9ad):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| c4i rise and fall, ps | 74.5, 74.5 | 50.1, 47.9 | 75.8, 75.5 | 51.3, 50.8 |
| c4q rise and fall, ps | 49.7, 51.8 | 45.1, 47.2 | 49.8, 75.9 | 48.5, 48.8 |
| c4i and c4q duty, % | 50.17, 49.84 | 50.16, 49.85 | 50.17, 49.85 | 50.00, 50.00 |
| ck2g swing, mVppd | 615.1 | 608.2 | 631.1 | 598.0 |
| ck2g rise and fall, ps | 95.4, 95.1 | 96.5, 96.0 | 99.8, 99.7 | 87.4, 87.4 |
| ck2g duty, % | 50.00 | 50.00 | 49.99 | 50.00 |
| ck1g swing, mVppd | 612.6 | 629.5 | 640.9 | 578.9 |
| ck1g rise and fall, ps | 126.6, 126.7 | 140.5, 140.6 | 150.0, 149.9 | 102.0, 101.9 |
| ck1g duty, % | 49.97 | 49.97 | 49.97 | 49.98 |
| soa_warnings | 0 | 0 | 0 | 0 |

Edges are 20 to 80 % of the differential clock. ck1g's 150 ps at ss_cold is slower than the
140 ps with which the demux cell had been shown to work, so the demux deck was run by hand
at ss_cold and ss_hot with its 2 GHz clock as 250 ps ramps (150 ps from 20 to 80 %, 0.4 Vppd,
the same crossings): 0 errors in 72 bits at both, 41.5 and 44.4 ps of delay, 0 warnings. The
decimator and slice decks, run by hand at ss_cold with their 1 GHz clocks slowed in the same
way, gave 0 errors in 32 and 72 bits and 0 warnings. The decimator deck's own delay measure
read 9999 with the slowed clock, while its saved outputs change 26.4 to 26.9 ps after the
rising clock crossing, against 24.3 to 24.8 ps with the standard clock. div2 is unchanged. The
thinnest oxide margin in bench div2 is c2c_clk's reset device xmrnn at ff_cold, 1.3007 V of
|Vds| with the reset held.

The lane bench at ss_hot on 6a1c9ad (`signoff sim signoff/lane.toml lane --corner ss_hot`,
16.4 minutes) gave 0 errors in 512 bits, 724.2 mVppd of eye height (as before), 15.81 % of
eye height error and 0 warnings, and its saved clocks read ck2g 96.4 and 95.2 ps and ck1g
140.1 and 140.9 ps (rise and fall), as bench div2 gives them at ss_hot. The characterisation's
delay deck still loads ck2g with one dmx12 and has no ck1g.

The pairing bench now takes ck2g and ck1g from the second and third div2, driven by a 4 GHz
clock source at a divider output's level, with all twelve dmx12_2ma, the decimator and c2c_clk
on them. Its first run found ck250 loading once after 8 ns, because 100 uA into a div2 bias pin
takes about 15 ns to charge the gates of its thick-oxide tails and followers from zero, so the
dividers did not toggle. The dividers' references now start at 1 mA until 2.6 ns, and from 4 ns
on their bias pins drift by under 2 mV a nanosecond, with ck2g at 665 to 720 mVppd (a 9 ns
excerpt of the deck by hand at tt). At tt, ss_hot, ss_cold and ff_cold the run on e102bff found
every data bit at one alignment and 0 kept edges off their place in 32 (`signoff sim
signoff/lane.toml pairing`, one corner at a time, schematic, 5.4 to 7.9 minutes). In the tt
excerpt ck1g crosses 86 ps after the 4 GHz i clock, 9 ps after e4g0 and e4g1 change, where the
pulses had it 15 ps ahead of them.

## Clock buffer and dmx12 decks at ss_bcs with their fixes

The two decks of the sections "Clock buffer deck without an operating point at ss_bcs" and
"dmx12 deck without its clock-low operating point at ss_bcs" now pass at ss_bcs. The figures
below are from `benches/crossed_corners.py` on the working tree on 49217d0 (schematic), against
runs of the old decks on the same tree.

`clkbuf_tran` no longer solves an operating point of the whole deck. Three attempts:

1. `uic` from `.ic` on every node of the tt operating point: the first time point fails at tt
   itself (timestep too small at xdut.xq1), because `uic` leaves the internal nodes of the
   kit's VBIC model at 0 V.
2. `.ic` without `uic` on the same nodes, bias gates included: the operating point then solves
   only the device internals with every listed node held, and converges at every corner. After
   20 ns with the clock at its crossing, ss_bcs read 0.553 Vppd on ckd with its mirror gate ib
   still at 0.878 V against its own 0.882 V, and ss_cold_hv read 0.588 Vppd against 0.608 Vppd
   from the old deck, because 100 uA into the bias gates settles with a time constant near 7 ns.
3. The bias gates on `.nodeset` instead, so that the held operating point puts each at its
   corner's own level (0.882 V at ss_bcs, 0.907 V at ss_cold_hv), and the HBT temperature
   nodes on `.ic`. After the same 20 ns the six corners that converged before read ckd and cke
   within 1.1 mV, Vce within 0.7 mV and delay within 0.01 ps of the old deck, and ss_bcs reads
   0.567 Vppd on ckd, 0.569 Vppd on cke, Vce 1.165 V and 9.6 ps of delay. This is the deck in
   use. The `.nodeset` that crashed ngspice in the one-sampler deck holds only the bias gates
   here and ran at every corner.

Cause: the operating point of the whole deck is fragile at ss_bcs, as recorded above. Fix: a
transient from `.ic` values of the tt operating point, with the clock at its crossing for 20 ns
before it starts and the figures read from 2 to 3 ns after the start, as from the old
operating point. The deck no longer prints `cin_ff` (25.8 to 27.9 fF at the six corners
before), which had no limit, because its AC analysis needs an operating point.

The figures are therefore those of a clock 2 ns after its start, as before, and a steady clock
swings less. A scratch run at tt with the clock running from the start read 0.583 Vppd on ckd
in its third nanosecond and 0.568 Vppd in its thirtieth, still falling by about 0.1 mV a
nanosecond, while the buffer's supply current fell from 4.99 to 4.88 mA and the switching
pair's temperature rise from 11.6 to 9.2 K. A like run at ss_cold_hv read 0.593 Vppd in its
thirtieth nanosecond. Both are well above the 0.4 Vppd limit.

`dmx12_op` now sets `.option noopiter`. At ss_bcs both clock states converge (Vce 1.154 V,
least tail 0.678 V), with every output balanced except q1 while the clock is high (0.298 V). At
the six other corners Vce, tails, supply current and input capacitance are unchanged to 0.1 mV
and 0.01 fF, and at tt the clock-low outputs latch the other way round (0.323 V against
0.324 V), which the bench does not judge. The whole sweep on the same tree then met every
limit (49 runs, Crossed corners, section Results).

## Clock decks on the KLU solver

The four quadrant decks of the characterisation gave the same crossings on KLU as on Sparse 1.3
(within 0.001 ps at tt, 10 % less CPU), but at tt the operating points from codes 63 and 95 failed
on KLU and passed only on the second and third remedies, each a whole run lost. Bench pi's decks
met the same on KLU: gmin stepping reported a singular matrix at a PSP noise node at ss_hot in
every deck, at ff_cold in two parts and at tt in one mismatch sample, which `vicinal/spice.py`
rejects. Both keep Sparse 1.3. The step ceiling of the clock decks went from 1 to 2 ps instead
(every crossing within 0.04 ps at tt, 28 % less CPU).

## Second demux rank on the lane's clocks

The lane deck was given the silicon load behind its outputs: the four second-rank dmx12_2ma on
d4g0 to d4g3 and the inverted ck2g, the decimator on e4g0 to e4g3 and ck1g, and on ck1g the eight
third-rank dmx12_2ma and c2c_clk as their clock input stages (`benches/parts/clock_loads.sp`).
Each stand-in keeps the devices that the clock pins drive, with their bias, and the devices that
hold their other terminals at the cell's levels. Against the whole cell on a div2-driven 1 GHz
clock with the rest of ck1g's load (`benches/blocks/clock_loads.sp`) the stand-ins load the
clock within 0.5 % at tt, ss_hot and ff_cold (23.5 fF differential for dmx12_2ma and 3.1 fF for
c2c_clk at tt).

The lane bench at tt with that load (`signoff sim signoff/lane.toml lane --corner tt`, by hand
on the working tree of f07a3fb) met every lane and slip row: 0 errors in 520 bits, 746.51 mVppd
of eye height, 1.07 % agreement, 23.28 pJ/bit and 0 breaches, with the slip run's 0 wrong edge
bits in 136 and 0 data errors in 292. It took 45 minutes beside two other jobs. Its operating
point was the cost: the plain Newton pass and dynamic gmin stepping failed and true gmin stepping
converged after about 250 s of matrix loads at tt, where the lane with eight dmx12 on ck2g
converges in 37 s. Short runs of the deck with parts of the load left out also failed or needed
true gmin stepping, and the guesses of the clocks are balanced (div2's own state), so the latch
guesses of the second rank point to no clock phase. The operating point was not run at ff_cold,
where the lane goes to source stepping first.

Cause: the second rank's latches meet a balanced clock guess in the lane's operating point.

Second attempt, taken: every cell behind the lane's outputs is its clock input stage
(`decks.second_rank(clock_stages=True)`): the four second-rank dmx12_2ma on the inverted ck2g,
each d4g output into a second-rank data pin of 16 fF a side, the eight third-rank dmx12_2ma,
c2c_clk, and the decimator as `decim_clock`, which keeps the cell's 14 clock devices with their
tails and its four input filters whole on e4g0 to e4g3. Against the whole decimator on the
div2-driven clock (`benches/blocks/clock_loads.sp`, by hand on the working tree of cc90452) it
loads ck1g within 0.3 % at tt, ss_hot and ff_cold (28.4 fF differential at tt against 28.5), and
the dmx12_2ma and c2c_clk stand-ins stay within 0.4 %. With no latch left to decide, the lane's
operating point converged by dynamic gmin stepping at tt and by source stepping at ff_cold. The
lane bench by hand with the 50 uA interpolator keepers (working tree of cc90452, the machine
otherwise running hand benches) met every row: at tt 0 errors in 520 bits, 746.85 mVppd,
1.2 % agreement, 23.3 pJ/bit, 0 breaches, and the slip run's 0 wrong edge bits in 136 and 0
data errors in 292, in 22.1 minutes; at ff_cold 0 errors in 520 bits, 735.27 mVppd, 1.81 %
and 0 breaches in 11.9 minutes. Each lane transient at tt took about 10.5 CPU minutes against
7.8 inside the whole run of cc90452 with eight dmx12 on ck2g. One stand-in with m=8 in place of
eight identical ones, which would load the clock the same way, stopped at the first time point
on the kit's HBT, and was not pursued.

## Interpolator idle node at the hot, fast, high-supply end

At the fast process with bcs resistors, capacitors and HBT, 105 C, vcc 2.625 V and vdd 1.26 V,
inside the specification's envelope but at none of the four corners, the side of the
interpolator with no units (n_i or n_q at codes 0, 32, 64 and 96) carried only its 12 uA keeper
through the two 50 kohm rhigh resistors and settled at 1.34 to 1.35 V, over the oxide limit for
the 32 unit switches and the keeper (the design review's hand deck; not run here). No bench
looked there: pi_op ran each corner at its own temperature, and the stepping run held each code
0.375 ns.

Cause: a keeper sized for 12 uA, and benches that judged the corners' temperatures only. Fix:
both keepers are 50 uA (w 4 um in two fingers, `ip/pi.sp`, drawn in `layout/pi.py`), bench
`pi_op` judges every state at -40 C, the corner's own temperature and 105 C, and the stepping
run holds each quadrant's first code 10 ns the first time it meets it. By hand on the working
tree of cc90452 (extracted): `pi_op` at ff_cold's process and supplies, which at 105 C is that
end, holds n_i at 0.941 V (0.820 V at -40 C) with 0 probes over 1.32 V in 232 states (worst
1.260 V, a gate at vdd); bench `pi` at ff_cold reads 4.06 degrees of INL (4.34 in the whole run
of cc90452), a largest step of 3.79 degrees (3.89) and quadrant steps of 3.73 to 3.80 degrees
(2.47 to 2.52): the stronger keeper moves the first code of each quadrant by about 1.3 degrees,
against the review's estimate of 0.7. An earlier 50 uA keeper stalled the lane's operating point
(interpolator sign switches, above); the lane's leaf blocks take their guesses from each block's
own operating point, the interpolator's idle node among them, and the lane runs below show how
the operating point went.

## Sign switch gate in the stepping run at ff_cold

The whole run of cc90452 counted one breach in bench `pi`'s stepping run at ff_cold: |Vgb| of
1.3205 V on the sign switch xm2 (extracted X13), 0.17 ns after the step from code 92 to 96 turned
it on, when its source node jumps from the idle level and kicks the gate through the switch's
gate capacitance above vdd (1.26 V). The whole run of 8c9bee5, at 0.5 ns a code before the hold was cut
to 0.375 ns, had read 1.319 V there. Fix: none to the gate itself; with the 50 uA keeper the idle node
starts nearer its working level, and the stepping run on the working tree of cc90452 (ff_cold,
extracted, by hand) reads 1.3109 V on the same gate with 0 breaches.

## Cell decks on the divided clocks

The demux, decimator and slice decks clocked their cells with 30 to 50 ps pulse edges, while
bench `div2` measures 87 to 100 ps on ck2g and 102 to 150 ps on ck1g at the cell pins. The decks
now take their clocks from `benches/parts/div2_clock.sp`, with the measured edge and swing of the
locked corner nearest in temperature and vdd. The first version was a trapezoid built from the
time in behavioural sources, a clamped linear ramp at the measured slope: it met every row by
hand at tt and ss_cold, but in the whole run of ca46f52 the time step fell to 1e-23 s at the
clock's emitter follower at ss_hot in the demux and decimator decks (999 and 20 errors), because
a behavioural source's corners set no breakpoint as a pulse's do. The same run showed that the
lane and model benches, which run these decks for the cells' power and delays, had dropped the
clock's include with the decks' cell includes (the run of 8eb52d1 stopped on it). The clock is now
tanh(a sin(x)) / tanh(a), with a chosen for the measured edge, which has no corner, and the
benches write a bench part in place of its include as signoff does. By hand at tt on the
working tree of ca46f52 the cell decks inside the lane bench's characterisation gave 33.5 ps of
demux delay (31.5 ps on the 30 ps pulses), 24.5 ps of decimator delay (22.7) and 4.43 ns of
slice latency (4.41), with the trapezoid clock.

On the divided clock, bench `slice` at ff_cold counted 3 breaches in c2c_clk's divide-by-4
(|Vds| and |Vgd| of 1.3204 to 1.3206 V on the keeper nand xmj1_17 and xmj1_18): the keeper
gates' clock kick took the nand's output j1_g about 60 mV under vss, where the 30 ps pulse clock
had left 1.3181 V. Each keeper nand output (j1_g, j2_g) now has a 2 fF MIM capacitor to vss. By
hand on the working tree of ca46f52 bench `slice` then met every row at every corner with 0
breaches; its worst probe is 1.3174 V at ff_cold, |Vgs| of a slice device.
