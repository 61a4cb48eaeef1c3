# CPU plan

The CI run has 8 cores and aims at 30 minutes, so the benches are planned in CPU minutes a
corner. Every ngspice run uses one thread. A transistor lane costs about one CPU second for each
simulated bit, so the lane transient is planned by its bit count.

## Lane and model bench

`benches/lane.py` runs the same characterisation for the benches `lane` and `model`, then
`lane` goes on to the transistor deck. The characterisation decks are independent and run as
four processes at a time. Each deck loads its blocks as the lane does, through a cut of
`rx_lane` that keeps the lane's own wire loads.

Benches share no runs. The lane and model benches of a corner each run the whole
characterisation in their own folders, so a whole run simulates each characterisation deck
twice a corner. The two benches' decks are the same text, so the two figures agree, and the
model bench's figures are the ones that its rows judge.

| run | what it simulates | seconds at tt |
|---|---|---|
| block operating points | each leaf block once for each code it is used with, one after another | 5 |
| clock_q0 to clock_q3 | data clock path, one deck a quadrant from the operating point at the last code below it: the quadrant's first two codes one at a time, then every fourth code, each held to its settling, at a 2 ps step ceiling | about 65 each (1.0 to 1.1 CPU minutes inside the whole run of cc90452) |
| step | channel, rx_term, both CTLE stages and four clocked samplers, 4.2 ns | 19 |
| ctle_ac | the same front end, ac at each of the 8 boost codes | 24 |
| ctle_dc | the same front end, one dc sweep of 61 points | 5 |
| noise | the same front end, .noise on the sparse solver | 3 |
| delays | sampler, dmx12 and two dividers with their lane loads, 6.1 ns | 27 |
| aperture | 17 samplers, then 19 samplers around the flip, 2.06 ns each | 75 |
| demux, decim, slice | the cells' own decks on the divided clocks' measured edges, at tt for the lane bench and at every corner for the model bench | about 25, 40, 40 |

The aperture figures were read from one characterisation at tt on a shared machine before the
cell decks were added. The quadrant decks' seconds are from the /proc sampling of the whole run
of cc90452, and the cell decks' from that of the whole run of 29f730e, both on a busy machine.

## Lane transient

The 512 counted bits run as two transients of 256 bits side by side, each a one-thread process
with its own operating point and pre-roll. Both are cut from one PRBS7 stream, so together they
count the same bits as one run would, each behind the channel's memory of its own counted bits.
Their bits and errors add, and the eye height is taken over the samples of both, each aligned
to the sent pattern on its own.

The bits ahead of the counted ones cover the channel's memory at the CTLE input, taken as the
time after which the channel's step stays within 1 % of its final value (1.51 ns at tt, so 27
bits with two to spare). The bits after them cover the latency from the transmitter to the
4 Gb/s outputs (the data-path delay, the sampler and dmx12 delays and the dmx12's two-bit
collection, 0.51 ns at tt, so 10 bits). Each transient prints nothing until both have ended,
and the bench fails if the 2 GHz clock is not toggling regularly before either counted window
begins. The first lane sent 652 bits (100 ahead, 512 counted, 40 behind) in one run.

A hand run of the lane bench at tt on 55976ef (`signoff sim signoff/lane.toml lane --corner
tt`, with three other jobs on the machine) took 21.6 minutes and 55 CPU minutes: 4.2 minutes of
characterisation, 11.5 minutes for each 294-bit transient (2.35 CPU seconds a bit) and 18.5
minutes for the 463-bit slip run beside them. It gave 0 errors in 520 bits, 700.32 mVppd,
14.63 % agreement and 22.96 pJ/bit, against 0 in 516, 699.00 mVppd, 14.56 % and 22.92 pJ/bit
from one 550-bit transient in the whole run of a96cfdc. In that whole run the same transient
cost 3.8 CPU seconds a bit. The likely cause is that eight busy cores share 8 MB of cache,
which was not measured, so CPU minutes measured alone understate a whole run's.

The transient keeps a 2 ps step ceiling. A 4 ps ceiling saved 17 % (329 s against 397 s over
12 ns of the first lane) and moved the sampler input by up to 9 mV and the data clock's
crossings by up to 0.1 ps, which the eye and error figures can bear. The thin-oxide probes
cannot, because they read the peak of each device voltage over the run, and at ff_cold the
vdd inverters ring to 1.321 to 1.325 V against the 1.32 V limit. A coarser step can miss such
a peak and read a breach as met.

## Measured in CI

The two whole runs of a5082a7, whose benches are those of 599969e, failed on time-outs and not on
a figure. One by hand (`.ci/run` on a fresh clone, empty HOME, alone on an 8-core machine with
35.8 MB of L3 cache) took 4046 s and 327 CPU minutes; one by the project's CI took 4052 s and 430
CPU minutes. In the run by hand the lane's characterisation took 20 to 27 minutes of wall time
(its four clock decks 9 to 20 minutes each, against about 65 s each in the table above), its transients 37.5 to 39
minutes where they ended, and bench lane met its 60 minutes at tt and ss_hot, bench pi at every
corner and sample, bench flow its 50 and bench pairing its 30; the model benches took 20 to 27
minutes. In CI the lane benches took 53.0 to 58.5 minutes where they ended and the model benches
17.9 to 23.6. Both configurations start every bench they may at once (`SIGNOFF_JOBS`), by the
benches' own worker counts about 40 processes at niceness 0 on 8 cores for the first 20 minutes
(not read off the machine), so a bench's wall time is its share of the machine and not its own
work, and the benches at niceness 10 (bench pi, bench flow) wait for the lanes. Each
configuration now sets `patience = 2`, which doubles every bench's time-out; the time-outs guard
against a run that hangs, and the run's cost is judged against 30 minutes and 220 CPU minutes in
`signoff/pending` (`ci_run_time`).

The whole run of cf326b0 (`patience = 2`, a fresh clone, empty HOME, alone on the same machine)
took 5296 s and 647 CPU minutes and failed on the project's own guard: every ngspice run of the
benches had a fixed time-out of 3600 s, which stopped the slip run at tt after an hour (the lane
runs beside it had given 0 errors and 23.32 pJ/bit) and bench pi's stepping runs and mismatch
samples, which wait at niceness 10 until the lanes end. Every other row passed. The lane benches
took 60.0 to 64.5 minutes at ss_hot, ss_cold and ff_cold and the model benches 20.6 to 27.3. The
/proc sampling outside the project counted 647 CPU minutes: 335 for the four lane benches (69 to
74 a corner without the slip run, 124 at tt with it), 82 for bench pi, 70 for the model benches,
50 for the flow, 39 for the fourth fault, 23 for pi_op and 12 for pairing. A lane transient of
294 bits took about 27 CPU minutes inside the run against about 10.5 by hand alone on an earlier
machine, so on this machine (8 virtual cores under KVM) a loaded core does about half the work of
an idle one, which was not measured further. The ngspice runs now have no time-out of their own,
and the bench's time-out in the configuration, which patience scales, is the one guard.

KLU for the lane transient was timed by hand on the same machine, alone, on the ss_cold lane
deck of that run cut to its first 1.5 ns: 110 s against 181 s on the sparse solver, of which the
transient took 44 s against 74 s and the operating point the rest. Its operating point printed
two singular-matrix warnings during gmin stepping, which the benches' log check reads as a failed
run, and the waveforms of the two were not compared, so the lane keeps the sparse solver.

The whole run of 599969e (a fresh clone, empty HOME, PATH `/usr/local/bin:/usr/bin:/bin`,
nothing else on the machine, 8 cores) took 3086 s (51.4 minutes) and 379 CPU minutes
(`times` in `.ci/run`), with `signoff/pi.toml` SIGNOFF PASS and `signoff/lane.toml` SIGNOFF OPEN
(the two demux rows that the sign-off refuses, judged by `benches/demux_rows.py`). It carries the
fourth fault in every run, every cell behind the lane's outputs as its clock input stage in each
lane transient, bench `pi_op` at three temperatures and the stepping run's 10 ns holds, so it is
still over the 30 minutes and 220 CPU minutes that a whole run may take (pending `ci_run_time`).
A script outside the project read each process's CPU time and working folder from /proc every
second; it misses the flow's processes, which run outside the clone, and short processes, and it
counted 346.4 CPU minutes:

| benches | CPU minutes |
|---|---|
| lane, four corners (characterisation, two lane transients each, the slip run at tt) | 179.0 |
| pi (interpolator's configuration): four corners | 52.2 |
| model, four corners (characterisation with the cell decks, the logic bench) | 40.6 |
| pi: four mismatch samples at tt | 22.6 |
| faults (the fourth fault's model runs, the others) | 18.3 |
| pi_op, four corners at three temperatures | 12.3 |
| pairing | 7.1 |
| sampler | 5.5 |
| decim, demux, rl, slice | 3.4, 0.9, 0.1, 3.1 |
| the rest (the build, the unit tests, logic, reset, the layout checks) | 1.3 |

The lane benches took 43.9, 35.2, 33.0, 33.5 minutes of their 60 (tt, ss_hot, ss_cold, ff_cold), so every
lane corner stands at least 16 minutes inside its limit, and the model benches
12.1 to 15.4. Against the whole run of cc90452 (2322 s and 283 CPU minutes, the best of the
recent runs, without the changes above): each lane transient now hangs fourteen clock input
stages on ck2g and ck1g in place of eight dmx12, about 10.5 CPU minutes a 256-bit transient at
tt by hand against 7.8 inside the run, and the stepping run of bench `pi` holds each quadrant's
first code 10 ns once, about three times its simulated time.

On a machine with 2 cores the same work takes at least 379 / 2, about 190 minutes,
against the 120 minutes that CI allows there, with the lane benches' own 60-minute limits met
only if each lane transient gets a core to itself for most of the run; the lane configuration's
16 simultaneous benches would then share two cores, so `SIGNOFF_JOBS=2` would be the setting to
try there. This has not been run on 2 cores.

Attempts recorded against the run's time, each in a whole run or by hand: the interpolator's
rows in their own configuration (bench `pi` no longer in the lane configuration, about 37 CPU
minutes), the data clock as four quadrant decks at a 2 ps step ceiling with each code held to
its settling, the demux deck's slices as their input capacitance, KLU for the clock decks and bench `pi`
(kept out: operating points that failed or needed the later remedies, design failures, clock
decks on the KLU solver), and one clock stage with m=8 for eight identical
ones (kept out: the kit's HBT stopped at the first time point).

The whole run of 8c9bee5 (a fresh clone, empty HOME, nothing else on the machine) took 2868 s
(47.8 minutes) and 353 CPU minutes, and both configurations ended SIGNOFF PASS. That is over the
45 minutes that a whole run may take. The lane benches took 39.7, 32.5, 32.1 and 33.4 minutes
(tt, ss_hot, ss_cold, ff_cold), at least 20 minutes inside their 60, and the model benches 12.8
to 15.4. Bench `flow` again started late, when a place among the configuration's 16 freed, and
was the last bench to end. The run is about 45 CPU minutes dearer than that of 884715e. The
larger part is bench `pi`'s twelve runs, which now wait two periods for each code to act before
the one period they read (about a third more simulated time a run), and the rest is the model
benches and the logic bench's walks. The silicon second demux rank in the lane bench was left
out for the same reason (pending `second_rank_clock_loads`), and the fourth fault runs only with
`--release`, because its four model runs would add about 50 CPU minutes more. Neither
configuration's CPU was cut to fit this run, so the next work on run time is the duplicate bench
`pi` corner runs of the two configurations and the flow's late start.

The whole run of 17a7551, with a helper's div2, pairing and hand runs beside it, took 3292 s and
382 CPU minutes and missed `latency_retrains` at ss_hot and ss_cold (9 of 10): the first walk to
the start code took its distance from the code before the load's step and, at exactly 64 codes,
turned back and forth without end. It is not a figure of the design in use.

The whole run of 884715e (the interpolator's AC-coupled core bases, the code lines driven by the
kit's sg13g2_buf_2, bench `pi`'s stepping run, grid codes held six periods; a fresh clone, empty
HOME, nothing else on the machine) took 2527 s (42.1 minutes) and 308 CPU minutes, and both
configurations ended SIGNOFF PASS. The lane benches took 34.2, 29.7, 29.4 and 30.8 minutes (tt,
ss_hot, ss_cold, ff_cold), at least 25 minutes inside their 60, and the model benches 11.2 to
13.5. The run is about 70 CPU minutes dearer than that of b867c6c: the lane transients with the
code buffers and the larger cell, the longer grid decks of each characterisation, and the
stepping run of bench `pi` in both configurations.

Two whole runs before it failed and are not figures of the design in use. The run of 8cfecdc
(300 fF switch-gate hold capacitors, with hand runs and two helpers' runs beside it) took 3105 s
and 318 CPU minutes and missed `eye_width` at ss_cold and `edge_outputs` at tt. The run of
6211a1f missed `eye_width` at ss_hot and was stopped once its lane benches had ended (design
failures, the interpolator's oxide stress while its codes move).

The whole run of b867c6c (the AMI receiver's corners regenerated, nothing else on the machine)
took 2069 s (34.5 minutes) and 238 CPU minutes, with every figure equal to the run of 2c95a75.
The lane benches took 27.4, 24.3, 24.1 and 25.2 minutes (tt, ss_hot, ss_cold, ff_cold).

The whole run of 2c95a75, with two regeneration instances a side in every sampler, took 2335 s
(38.9 minutes) and 262 CPU minutes, with a hand run of 16 sampler seeds at niceness 19 beside it
for its first 12 minutes (about 5 CPU minutes). The lane benches took 30.6, 26.7, 26.9 and 29.0
minutes (tt, ss_hot, ss_cold, ff_cold), at least 29 minutes inside their 60, and the model
benches 9.9 to 12.1.

The whole run of e859cf6, the first with bench `flow` in the lane configuration, took 2167 s
(36.1 minutes) and 249 CPU minutes on the same machine, alone on it. Every other figure equals
the run of 5222f11 below. By the same /proc sampling, the flow took 21.8 CPU minutes and 17.5
minutes of wall time: signoff started it 18.5 minutes into the run, when a place among the
configuration's 16 freed, and at niceness 10 it ran mostly after the lanes. The lane benches
took 27.5, 25.6, 27.1 and 26.9 minutes (tt, ss_hot, ss_cold, ff_cold), at least 32 minutes
inside their 60, and the model benches 9.4 to 11.7. The flow's late start set the end of the
run, about six minutes after the last lane.

The whole run of 5222f11 (a fresh clone, empty HOME, nothing else on the machine) took 1809 s
(30.2 minutes) and 231 CPU minutes (`times` in `.ci/run`), on a machine whose 8 cores share 32
MB of L3 cache. A script outside the project read each process's CPU time and working folder
from /proc every 5 s for the whole run; it misses processes shorter than that, and it counted
226 CPU minutes:

| benches | CPU minutes |
|---|---|
| lane, four corners (characterisation, two lane transients each, the slip run at tt) | 133.5 |
| model, four corners (its own characterisation with the cell benches, the logic bench) | 42.3 |
| pi in the lane configuration (four corners, four mismatch samples) | 19.1 |
| pi in the interpolator's configuration (four corners) | 9.5 |
| demux, pairing, sampler, slice, decim | 6.3, 4.4, 3.2, 2.3, 2.2 |
| the rest (the build, the unit tests, rl, logic, reset, the layout checks) | 3.6 |

Each lane transient of 294 bits took 10.1 to 12.5 CPU minutes (2.1 to 2.6 CPU seconds a bit),
and the 463-bit slip run 12.4. Each corner's characterisation took 7 to 9 CPU minutes in the lane
bench and 9 to 11 in the model bench, which runs the cell benches at every corner, and the
four boundary decks took 2.4 to 3.4 of them. The benches
took these minutes:

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane (at tt with the slip run beside the lane runs) | 28.4 min | 26.1 min | 27.7 min | 27.1 min |
| model | 9.5 min | 11.9 min | 11.2 min | 10.1 min |

Every lane corner stands at least 31 minutes inside its bench's 60. The earlier runs below ran
on a machine with 8 MB of L3 cache, where the same transients cost about 3.8 CPU seconds a bit,
so a whole run's time depends on the machine as much as on the plan.

### Earlier runs

The whole run of a96cfdc (a fresh clone, empty HOME, nothing else on the machine) took 3306 s
(55.1 minutes), over the 45 minutes that a whole run may take, with the same figures as the run
of ac12d42. The lane benches took 47.1, 48.8, 48.7 and 53.5 minutes (tt, ss_hot, ss_cold,
ff_cold), with 10 to 11 minutes of characterisation each, and the transients about 35 CPU
minutes. At ss_cold the lane ran the same deck as in the run of b928865 (boosts 1 and 4, data
code 37), which took 32.3 minutes there, so the slower transients are this machine's and not
the change's. ff_cold stands 6.5 minutes inside its bench's 60.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane (at tt with the slip run beside the lane run) | 47.1 min | 48.8 min | 48.7 min | 53.5 min |
| model | 1.1 min | 6.3 min | 7.2 min | 4.9 min |

The whole run of ac12d42 (a fresh clone, empty HOME) took 3137 s (52.3 minutes), with a hand
run of the logic's OpenROAD flow on four threads at the lowest priority on the same machine for
the whole run. The lane benches took 45.5, 46.3, 46.2 and 50.7 minutes (tt, ss_hot, ss_cold, ff_cold). The flow itself is not a bench of the
configuration, because its detailed routing alone took 68 CPU minutes.

### The run of f5e2602


The figures below are from `.ci/run` on a fresh clone of commit f5e2602 (8 cores, both
configurations side by side), the first whole run with the extracted interpolator in every
lane run. A process of another job (an OpenROAD flow on two threads) shared the machine for
the whole run, so the times are on the long side.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane (at tt with the slip run beside the lane run) | 37.5 min | 35.9 min | 39.5 min | 40.6 min |
| model (the cell benches for the latency terms, and the model's runs) | 0.6 min | 5.8 min | 6.7 min | 5.3 min |

The whole run took 2511 s (41.9 minutes). Each configuration starts up to 16 benches at once
(`SIGNOFF_JOBS` in the Makefile), so the cell benches, the model benches and the pairing run
finished while the lanes' transients were still running, and ff_cold's lane ended the run.
The lanes' characterisation took 10.8 to 11.7 minutes a corner, because every bench started at
once, and their transients 25 to 29 minutes. The interpolator benches run one part at a time and at
lower priority, and take what the lanes leave.

With one bench a core, the run of d4dae06 took 3158 s (52.6 minutes, with the same other
process beside it). There the four interpolator benches and their four mismatch samples held
half of the lane configuration's places at low priority until the lanes were nearly done, so
the sampler, demux, decimator, slice, model and pairing benches ran after the lanes. The run
of f59bcf5, with the schematic interpolator, took 2106 s (35.1 minutes). The extracted
interpolator costs little more than the schematic one because the benches simulate its
parallel extracted fingers as one multi-finger call each (`vicinal/fingers.py`). Before that,
the lane with the extracted interpolator ran 48 minutes at ff_cold by hand (38 of them
transient). By hand with the fingers merged it took 28 minutes at ff_cold and 25 at tt
(with the slip run), on a machine shared with other hand runs.

## Logic flow

Bench `flow` runs the stock OpenROAD flow on four threads at niceness 10, as the interpolator
benches run, so the lane runs take the cores first. By hand on 5222f11, alone on a machine with
32 MB of L3 cache, it took 7.7 minutes and 21.6 CPU minutes; on a machine with 8 MB it took 40
to 46 CPU minutes (doc/logic.md).

## Operating point

The lane's operating point is fragile. A MIM pair on cke (a stand-in for the divider's clock
input) made it fail at tt with every remedy, and so did the repaired interpolator and the
low-offset sampler (see the design failures). With the blocks now in use the plain operating
point converged at tt, ss_hot and ss_cold in about a minute in separate runs, while ff_cold
needed 40 minutes of bench in all. An operating point that meets a singular matrix, or fails
outright, is retried with source stepping, 1 nS of gmin and then with a transient operating
point. The lane deck guesses its bias nets too, except at ff_cold where it goes to source
stepping first (see the lane operating point in the design failures).
