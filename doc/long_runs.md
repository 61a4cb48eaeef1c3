# Long runs

Three measurements are taken further than a sign-off run can afford: the sampler's mismatch
offset over more seeds, a long PRBS31 payload on the model through the logic, and a bit error
ratio estimate from the model at the trained sampling point. Each is a make target that is run
by hand. None of them is part of CI or of the sign-off run, and no limit is judged on their
figures. Every result is recorded below, misses included, with the commit that was run.

| target | what it runs | run folder | simulated |
|---|---|---|---|
| `make sampler-seeds` | bench `sampler` at tt through `signoff sim` with 16 mismatch samples, then `benches/sampler_seeds.py` | `build/long_runs/sampler_seeds` | schematic |
| `make prbs31-long` | case `prbs31_long` of the logic bench on `benches/logic/params_tt.txt`, through `benches/prbs31_long.py` | `build/long_runs/prbs31_long` | model and RTL |
| `make ber` | `benches/ber.py` on `benches/logic/params_tt.txt` | `build/long_runs/ber` | model |

| run | commit | samples or bits | figure | result |
|---|---|---|---|---|
| `make sampler-seeds` | 5338481 | 16 samples at tt (seeds 1 to 16) | 10.39 mV, 3 sigma about the mean | miss (over 10 mV), the target exits with an error |
| `make sampler-seeds` | 2c95a75 (two regeneration instances a side) | 16 samples at tt (seeds 1 to 16) | 9.56 mV, 3 sigma about the mean | within 10 mV, by 0.44 mV |
| `make prbs31-long` | 5338481 | 512,000,000 payload bits | 0 errors | pass |
| `make ber` | 5338481 | 1015 sampled bits of PRBS7 waveform | log10 of the estimate -110.9 at the trained point, -116.0 at the centre | estimate |

The model runs at the typical corner only. The parameter files of the other corners are
written by the model bench's characterisation during a sign-off run and are not kept in the
tree, so they cannot be had without that characterisation.

## Sampler offset over 16 seeds

`signoff sim` draws each mismatch sample with the kit's statistical libraries at tt
(`mos_tt_mismatch`, `hbt_typ_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) and writes
`.option seed=N` into the deck of sample N, counting from 1. Row `sampler_offset` takes seeds 1
to 8. The target draws seeds 1 to 16, so its first eight repeat the row's own samples. The
summary reads each sample's seed from its deck and `offset_mv` from its log. It fails on a
missing or unreadable sample, on a sample whose output did not flip on both ramps, and on a
statistic above the row's 10 mV. Sigma is the sample standard deviation (n - 1), and the
statistic is the farther of the mean plus and minus 3 sigma, which reproduces the row's
10.24 mV on seeds 1 to 8.

| seed | offset (mV) | seed | offset (mV) |
|---|---|---|---|
| 1 | -3.544 | 9 | -0.195 |
| 2 | 2.603 | 10 | -3.208 |
| 3 | 0.801 | 11 | -4.406 |
| 4 | 5.904 | 12 | -3.816 |
| 5 | 1.423 | 13 | -2.961 |
| 6 | 3.783 | 14 | 3.965 |
| 7 | 1.699 | 15 | -1.910 |
| 8 | 3.258 | 16 | 3.363 |

| seeds | mean (mV) | sigma (mV) | 3 sigma (mV) | statistic (mV) | limit (mV) | result |
|---|---|---|---|---|---|---|
| 1 to 8 (the row) | 1.991 | 2.751 | 8.252 | 10.243 | 10 | miss |
| 1 to 16 | 0.422 | 3.322 | 9.967 | 10.390 | 10 | miss |

The same `signoff sim` command, run by hand before the target existed, gave the same sixteen
offsets. Every sample flipped on both ramps, with a hysteresis of 3.49 to 5.19 mV. The mean of
the 16 seeds (0.42 mV) lies close to the sampler's nominal offset without mismatch (0.40 mV), so
most of the 1.99 mV mean of the first eight was chance. Sigma grew from 2.75 to 3.32 mV, and the
statistic moved further over the limit. The 3 sigma spread alone is 9.97 mV. At 90 %
confidence the sigma of 16 samples lies between 0.77 and 1.44 times its estimate, so the
3 sigma spread lies between 7.7 and 14.3 mV, and 16 seeds do not show that the design meets
10 mV. The sensitivities in the design failures (Sampler offset from HBT mismatch), 2.7 mV of
sigma from the regeneration pair, 2.5 mV from the data pair and 1.2 mV from the master loads,
add to 3.9 mV in RSS (11.6 mV at 3 sigma), which lies inside that range. The 11.7 mV of true
3 sigma from sixteen seeds quoted there does not name its seeds and is not reproduced by
seeds 1 to 16.

### With two regeneration instances a side

The sampler of 2c95a75 gives its regeneration pair two single-finger instances a side (the fifth
attempt under the sampler's offset in the design failures). `make sampler-seeds` on 2c95a75 read:

| seed | offset (mV) | seed | offset (mV) |
|---|---|---|---|
| 1 | -1.188 | 9 | 0.611 |
| 2 | 2.208 | 10 | 6.230 |
| 3 | 2.267 | 11 | -5.561 |
| 4 | 4.187 | 12 | -1.283 |
| 5 | 2.367 | 13 | 2.572 |
| 6 | 0.446 | 14 | 1.395 |
| 7 | 3.446 | 15 | 1.014 |
| 8 | -1.748 | 16 | 3.002 |

| seeds | mean (mV) | sigma (mV) | 3 sigma (mV) | statistic (mV) | limit (mV) | result |
|---|---|---|---|---|---|---|
| 1 to 8 (the row) | 1.498 | 2.129 | 6.388 | 7.886 | 10 | within |
| 1 to 16 | 1.248 | 2.770 | 8.311 | 9.559 | 10 | within, by 0.44 mV |

Every sample flipped on both ramps, with a hysteresis of 2.62 to 3.93 mV. Sigma fell from 3.32
to 2.77 mV on the same sixteen seeds. By the same confidence bounds as above (0.77 to 1.44
times the estimate at 90 %), the true 3 sigma spread lies between 6.4 and 12.0 mV, so sixteen
seeds show the row met on its own eight seeds and on sixteen, not that it holds at 3 sigma with
confidence; the margin on sixteen seeds is 0.44 mV.

## Interpolator INL over 16 seeds

`make pi-seeds` runs bench `pi` at tt with the kit's mismatch on seeds 1 to 16 (the extracted
interpolator, each sample one part from 15 ns after the operating point, eight at a time). On
the tree of c102e17 it took 10.5 minutes and 59 CPU minutes, and missed `pi_inl_mismatch` on one
seed of 16.

| seeds | INL, degrees |
|---|---|
| 1 to 4 | 9.11, 12.26, 5.98, 7.85 |
| 5 to 8 | 9.77, 9.45, 8.59, 7.85 |
| 9 to 12 | 11.66, 7.58, 7.59, 19.66 |
| 13 to 16 | 6.52, 13.19, 7.30, 8.79 |

Every seed gave 128 codes a period and no monotonic violation, with the largest step between
4.4 and 4.9 degrees. Seed 12 reads 19.66 degrees against the limit of 15, so the row's four
seeds do not bound the spread: the limit is met on 15 seeds of 16, and the cause of seed 12 was
not traced.

## PRBS31 on the model

Case `prbs31_long` brings the logic up from reset with model seed 31, which draws the divider
state and the transmitter's phase, and then checks a PRBS31 payload of 4,000,000 words
(512,000,000 bits) on the typical corner's parameters. The bits are counted both by the bench's
own self-synchronising checker and by the RTL's ERRORS and WORDS registers. The case passes when
the logic reaches RUN, both counts are free of errors, the pattern toggles and the model counts
no code fault. The word count is fixed in `benches/logic/bench.cpp` and was sized for about ten
CPU minutes from a trial of 20,000 payload words, run beside the `prbs31` case, in which the
bench took 4.1 s for about 29,400 words in all.

| figure | value |
|---|---|
| commit, command | 5338481, `make prbs31-long` |
| model seed | 31 |
| bring-up | RUN at word 3255 after reset, slip of +1088 codes, no code fault |
| bench checker | 4,000,000 words (512,000,000 bits), 0 errors |
| RTL counters (WORDS, ERRORS) | 3,999,999 words (511,999,872 bits), 0 errors |
| data transitions in the payload | 253,999,044 |
| code faults in the payload | 0 |
| run time | 9 min 29 s on one core |
| result | pass |

The RTL's WORDS register reads one word fewer than the bench's count, as it does in the short
`prbs31` case (1,499 for 1,500 words). No error in 512,000,000 bits puts the model's rate below
5.9e-9 at 95 % confidence.

The model adds no noise and no sampler offset, so this run exercises the loop, the word
alignment and the checker with the channel's deterministic ISI and the loop's dither over a long
PRBS31 stretch. It proves no error rate of the lane.

## Bit error ratio estimate

The estimate is made at the data code that the logic trains to on the model (case `train` of
the logic bench, with the bench's own transmitter timing) and at the centre of the eye. A
PRBS7 waveform of 1016 counted bits is taken from the model at the trained boosts. Its zero
crossings place the data edge (their circular mean within one UI), and the trained sampling
instants, the rising and falling data-clock crossings plus the aperture, are placed against it.
Two estimates are made:

- the dual-Dirac bathtub of the jitter budget, with the deterministic terms added linearly and
  the random terms in RSS as in the model bench, at the trained instants (the worse of the
  rising and falling data-clock edges) and at the centre, with a transition at every bit
- a statistical eye in volts: each sample of the waveform at the trained instants and at the
  centre instants, with Gaussian noise and the random jitter through the waveform's local
  slope, against a threshold moved by the sampler offset in either direction (the worse one)

The bathtub counts the clock's static errors (dither, interpolator step and INL, duty cycle) as
edge spread and then places the trained instant where those errors have put it, so the figure
at the trained point counts them twice and is pessimistic. The statistical eye in volts counts
the ISI of the PRBS7 pattern only, not the worst-case pattern of the channel.

| assumption | value | source |
|---|---|---|
| random jitter | 1.0 ps rms | fixed in the model bench |
| noise at the sampler input | 1.607 mV rms | integrated noise of the tt characterisation, in the parameter file |
| noise as timing | 0.081 ps rms | noise over the mean slew at the crossings (19.86 V/ns) |
| sampler offset | 10 mV | the specification's bound, as the parameter file holds it |
| deterministic jitter | 16.43 ps | residual ISI 11.08, dither 2.93 (3 codes), interpolator step 1.36, INL difference 0.83, duty cycle 0.22 |
| transition density | 1 | bathtub only |

The run at commit 5338481 (`make ber`) trained the logic to data code 38 with a dither of
3 codes. The crossings of the PRBS7 waveform span 7.96 ps, against 11.08 ps of residual ISI
for the channel's worst-case pattern. The budget gives an eye width of 0.5114 UI at 1e-12.

| figure | trained point | eye centre |
|---|---|---|
| place after the data edge | 0.4922 UI (rising clock), 0.4912 UI (falling clock) | 0.5 UI |
| bathtub, log10 of the estimate | -110.9 (falling clock, the worse) | -116.0 |
| random jitter for 1e-12 at the same DJ | 3.19 ps rms | 3.23 ps rms |
| sampled bits | 1015 | 1015 |
| eye height | 597.88 mV | 595.24 mV |
| statistical eye with 10 mV offset, log10 of the estimate | -1076.8 | -998.0 |
| nearest sample, in sigmas | 70.3 | 67.6 |
| statistical eye without offset, log10 of the estimate | -1151.6 | -1067.7 |
| nearest sample without offset, in sigmas | 72.7 | 70.0 |

The waveform's crossing centre is not its best point in volts, so the centre instants are
slightly closer to the threshold than the trained ones. The estimates are printed as logarithms
because the Gaussian tails underflow in double precision.

Both estimates lie far below any rate that can be simulated or measured. They show that the
named noise and jitter do not limit the lane at tt. They do not bound its error rate, because
the model holds no crosstalk, supply noise, non-Gaussian tails or other effect outside its
fitted parameters. The random jitter that would bring the trained point to 1e-12 with the same
deterministic jitter is 3.19 ps rms, 3.2 times the assumed figure.
