# Long runs

Four measurements are taken further than a sign-off run can afford: the sampler's mismatch
offset and the interpolator's INL over more seeds, a long PRBS31 payload on the model through
the logic, and a bit error ratio estimate from the model at the trained sampling point. Each is
a make target that is run by hand. None of them is part of CI or of the sign-off run, and no limit is judged on their
figures. Every result is recorded below, misses included, with the commit that was run.

| target | what it runs | run folder | simulated |
|---|---|---|---|
| `make sampler-seeds` | bench `sampler` at tt through `signoff sim` with 16 mismatch samples, then `benches/sampler_seeds.py` | `build/long_runs/sampler_seeds` | schematic |
| `make prbs31-long` | case `prbs31_long` of the logic bench on `benches/logic/params_tt.txt`, through `benches/prbs31_long.py` | `build/long_runs/prbs31_long` | model and RTL |
| `make ber` | `benches/ber.py` on `benches/logic/params_tt.txt` | `build/long_runs/ber` | model |
| `make pi-seeds` | bench `pi` at tt through `signoff sim` with 16 mismatch samples, then `benches/pi_mismatch.py`, which writes `model/pi_mismatch_tt.csv` | `build/long_runs/pi_seeds` | extracted interpolator |

| run | commit | samples or bits | figure | result |
|---|---|---|---|---|
| `make sampler-seeds` | 5338481 | 16 samples at tt (seeds 1 to 16) | 10.39 mV, 3 sigma about the mean | miss (over 10 mV), the target exits with an error |
| `make sampler-seeds` | 2c95a75 (two regeneration instances a side) | 16 samples at tt (seeds 1 to 16) | 9.56 mV, 3 sigma about the mean | within 10 mV, by 0.44 mV |
| `make prbs31-long` | 5338481 | 512,000,000 payload bits | 0 errors | pass |
| `make ber` | 5338481 | 1015 sampled bits of PRBS7 waveform | log10 of the estimate -110.9 at the trained point, -116.0 at the centre | estimate |
| `make pi-seeds PI_SEEDS_JOBS=4` | 5f494cd | 16 samples at tt (seeds 1 to 16) | 5.61 to 19.70 degrees of INL, pair of seeds 2 and 1 at 38.20 degrees | seed 12 over 15 degrees, the target exits with an error |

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

`make pi-seeds` runs bench `pi` at tt with the kit's mismatch on seeds 1 to 16 and the nominal
tt run beside them, all on the extracted interpolator. Each sample is one part of all 128 codes
from 15 ns after the operating point. `benches/pi_mismatch.py` then reads every sample's code
lines and writes `model/pi_mismatch_tt.csv`, the jitter budget's mismatch pair (see the receiver
model's section on interpolator mismatch in the jitter budget). It fails without writing the
file when a sample is missing or unreadable, and exits with an error after writing it when a
seed misses the 15 degrees of row `pi_inl_mismatch`.

| run | commit | bench `pi`'s settling | jobs, time | result |
|---|---|---|---|---|
| `signoff sim` by hand | c102e17 | one period after an ordinary code's step | 8, 10.5 min, 59 CPU min | seed 12 over the limit |
| `signoff sim` by hand | 3e2e931 | one period after an ordinary code's step | 4, 16.8 min, 58 CPU min | seed 12 over the limit |
| `make pi-seeds PI_SEEDS_JOBS=4` | 5f494cd | from two periods after each step | 4, 33.2 min, 92 CPU min | seed 12 over the limit, file written |
| `make pi-seeds PI_SEEDS_JOBS=6` | 353ea03 (50 uA keepers) | from two periods after each step | 6, 13 min, beside two hand lane benches | seed 12 over the limit, file written |

INL in degrees on each seed:

| seeds | c102e17 | 3e2e931 | 5f494cd | 353ea03 |
|---|---|---|---|---|
| 1 to 4 | 9.11, 12.26, 5.98, 7.85 | 9.11, 12.26, 5.98, 7.85 | 9.94, 12.07, 5.61, 7.56 | 10.77, 12.70, 6.47, 7.93 |
| 5 to 8 | 9.77, 9.45, 8.59, 7.85 | 9.77, 9.45, 8.59, 7.85 | 9.73, 8.78, 8.51, 6.34 | 10.69, 9.59, 9.54, 7.34 |
| 9 to 12 | 11.66, 7.58, 7.59, 19.66 | 11.66, 7.58, 7.59, 19.66 | 10.97, 7.52, 7.59, 19.70 | 11.87, 8.50, 8.61, 20.56 |
| 13 to 16 | 6.52, 13.19, 7.30, 8.79 | 6.52, 13.19, 7.30, 8.79 | 6.47, 11.19, 7.28, 8.57 | 7.32, 12.22, 8.01, 9.47 |

The two runs with the old settling read a code over one crossing of the code before wherever
the output crosses early in the period (see the interpolator codes read before they settled, in
the design failures), and each seed's curve moved by 1.6 to 3.1 degrees at some code when the
settling was corrected. On 5f494cd every seed gave 128 codes a period and no monotonic
violation, the largest step was 3.83 to 4.83 degrees, and the steps from codes 31, 63 and 95
were 2.87 to 4.16, 2.57 to 4.55 and 2.84 to 4.20 degrees. The nominal tt run of the same target
read an INL of 3.39 degrees, a largest step of 4.12 degrees from code 32 and a join difference
of 0.32 degree. Seed 12 misses the limit on both settlings, so the row's four seeds do not bound
the spread, and the limit is met on 15 seeds of 16.

Seed 12's error is a smooth dip over codes 45 to 82, deepest at code 64 (-19.70 degrees on 5f494cd),
with steps of 1.6 to 2.6 degrees from code 43 to 64 and 3.0 to 4.1 degrees from code 64 to 83.
It is not a misread: it is the same on both settlings, code 0 after the long start reads
+4.8 degrees, and no step goes backwards. The raw output of the 3e2e931 run shows a DC offset at the interpolator's output that
follows the current on the minus-I pair: the mean of out_p - out_n over a code's held periods is
68 mV at code 64, 34 mV at code 48 and 26 mV at code 80, against -12.5 mV at code 0 and under
6 mV at codes 32 and 96, on a swing of about 400 mVpp. The output's high time is 62 % of the
period at code 64. An offset of 68 mV on a 200 mV amplitude moves the rising crossing, which the
bench reads, by asin(0.34), about 20 degrees. A buffer offset is stopped by the coupling
capacitors and would act on plus-I and minus-I alike, so the draw points to the minus-I core
pair (xq11 and xq12, whose emitter only the minus-I current passes). The devices were not
traced further.

The pair written is data seed 2 and edge seed 1, whose own curves give 38.20 degrees peak to
peak of INL_d(c) - INL_e(c + 32) (18.29 degrees at data code 65, -19.91 at data code 97). The
next pairs give 37.80 (12 and 6) and 37.00 degrees (14 and 12). Over a flat corner curve the
pair's deviations from the seeds' mean give 12.36 ps. The pair of the 3e2e931 run would have
been data seed 14 and edge seed 12 at 39.68 degrees.

On 353ea03, with both keepers at 50 uA (design failures, interpolator idle node at the hot,
fast, high-supply end), every seed again gave 128 codes a period and no monotonic violation; the
largest step was 5.45 to 7.21 degrees and the steps from codes 31, 63 and 95 were 4.82 to 6.48,
4.10 to 7.21 and 4.57 to 6.76 degrees, about 1.4 degrees larger than on 5f494cd, because the
keeper's current now passes the idle side's pair at a quadrant's first code. The nominal tt run
read 4.32 degrees of INL, a largest step of 5.58 degrees from code 31 and a join difference of
0.35 degree. Seed 12 reads 20.56 degrees, so the keeper did not reach its cause; the file
written holds data seed 2 and edge seed 1 again, at 38.61 degrees peak to peak.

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
