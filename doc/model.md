# Receiver model

The receiver model is a C++17 library that runs the lane in continuous time, from the link
partner's bits to the 64 data bits and 8 kept edges that reach the logic each ck250 cycle. The
Verilator logic bench drives it through a DPI face, and an IBIS-AMI simulator loads the same
library as a receiver with the two CTLE stages. `make -C model` builds
`build/model/libvicinal_model.so` from the sources in `model/`, with `-O2` and no
machine-specific flags.

## Signal path

The transmitter follows the link partner's training schedule. Bit k has its leading edge at

    t_k = tx_start + phi + k UI (1 + 1e-6 ppm) + (A_sj / 2) UI sin(2 pi f_sj k UI (1 + 1e-6 ppm) + theta)

where A_sj is the jitter in UI peak to peak, and phi (uniform in one UI) and theta (uniform in
one turn) are drawn from the restart seed. Every bit before bit 0 is 0. Each pattern generator
restarts at the start of its section of the schedule, so the payload begins with the same bits
after every restart. PRBS7 uses x^7 + x^6 + 1 from seed 0x7F and PRBS31 uses x^31 + x^28 + 1
from all ones, both Fibonacci registers whose feedback bit is shifted in and sent.

The channel gives the CTLE input by superposition of the measured step response S over the
transitions:

    v(t) = channel_v0 + sum_k (b_k - b_(k-1)) S(t - t_k)

S is linear between the points of the `channel_step` table, 0 before t = 0 and held at its last
value after the table. The waveform is computed on a uniform grid of UI/32 (1.953 ps). The table
is resampled once onto that grid at 33 offsets, 1/32 of a grid step apart, and each transition
adds the two copies nearest to its own offset, weighted linearly. The sum over the transitions
still inside the table is kept in single precision and the settled level in double precision.
Against pulses summed directly from the table the waveform agrees to within 3 uV.

Each CTLE stage is

    H(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) exp(-s delay)
    out  = T(y)

where y is the linear output and T the stage's transfer table (`ctle1_transfer`,
`ctle2_transfer`), a list of pairs of linear output and output. T is linear between its pairs
and held at its end values beyond them. The rational part is a lead-lag section
(wp1/wz) + (1 - wp1/wz) wp1/(s + wp1) followed by the pole wp2, and each one-pole section is
discretised exactly for an input that is linear between grid points:

    y[n] = a y[n-1] + b0 x[n-1] + b1 x[n],  a = exp(-w dt),  b1 = 1 - (1 - a)/(w dt),  b0 = (1 - a)/(w dt) - a

This form stays exact for a pole far above the grid rate (it becomes a wire) and needs no
prewarping. The grid of UI/32 puts 3.3 steps in the time constant of a 25 GHz pole, keeps the
sampler's linear interpolation between grid points within 0.12 % of the amplitude at 8 GHz, and
stays close to the 1 ps step table. Against the same model on a grid of UI/64, at boosts (7, 7)
and more than UI/4 from a crossing, the waveform differs by at most 1.1 mV (0.12 % of the swing)
for the one-pole test channel driven through a 20 ps ramp, and by 3.2 mV for the abrupt
one-pole step of the hand-made test file.

The table is the stage's own differential DC sweep from the characterisation (the first stage
from the CTLE input to its output, the second from there to the sampler input), with each input
multiplied by the stage's small-signal gain at zero. That gain is the slope of a cubic through
the five points of the sweep nearest zero, so T has unit slope at zero and the small-signal gain
of the stage stays that of H(s). Both stages are a degenerated pair whose tail current sets the
output swing, so the transfer stays close to linear up to a sharp knee, which a tanh does not
follow. The second stage's sweep is driven through the first and ends before that stage is
fully limited (at 0.48 V of linear output at tt, where its incremental gain is 0.27 of the
small-signal one). Holding the end value or continuing at the end slope beyond it gives the
same model eye height within 0.01 mV at all four corners, on the saved characterisation of the
whole run of 884715e.

A file written before the tables gives `ctle1_limit` and `ctle2_limit` instead, and the stage
then takes

    out  = limit tanh(y / limit)

The tanh is a rational function of x^2,
held at |x| = 9 and evaluated in single precision, within 5e-7 of the function.

The limiter is static, so the model does not carry the extra delay of a stage driven into its
knee. Against the schematic front end at tt (boosts 1 and 5, the characterisation's step deck
with samplers in place), the model's midpoint crossing at the sampler input comes 1.2 ps before
the transistors' for a 0.2 V step at the transmitter and 5.3 ps before for the full 2 V step.
The settled levels agree within 2 mV at both stage outputs for either step.

A pure delay commutes with the filters and the limiter, so the delays of both stages are
applied as one shift of the sampled time. Boost codes select a row `ctle1_codeN` and
`ctle2_codeN` and take effect at the next 500 ps block of the grid, with the filter state kept.

## Clocks, dividers and samplers

The data clock's rising and falling crossings for half-period edge h (h = 2m rising,
h = 2m + 1 falling) are

    clock_start + (m + floor(U / 128)) T + clock_rise(U mod 128)     h even
    clock_start + (m + floor(U / 128)) T + clock_fall(U mod 128)     h odd

where U is the unwrapped code. The tables may be written modulo the period. On reading, each
table is unwrapped so that every step from one code to the next is the shortest one, and the
falling table is moved by whole periods to follow the rising one. A table that does not advance
by one period over the 128 codes, or a falling crossing that does not follow its rising crossing
within a period, is an error. Each update adds the shortest signed move from the last code,
so a full turn of the code delays the clock by exactly one period T. The edge clock follows the
same rule with its own code, and its unwrapped code starts (edge code - data code) mod 128
above the data code. A code from the logic takes effect at the ck250 edge at which the logic
drives it, which is the time that `model_time` returns. An edge keeps the old code if its time
with the old code comes first.

Bench `model` counts the turns of the measured data clock before it writes the parameter file.
A table that turns other than once over the codes (a folded table turns -1 times, as when the
data interpolator's quadrant-select lines are crossed) cannot be written for the model, and no
loop can be trained on it. The bench then prints `data_clock_turns`, the jitter terms that the
clock's own steps, INL and duty error give with the equalised pulse, and the eye width from them
with no CDR dither and no noise, marked `eye_width_upper_bound = 1`, and no loop figures. The
largest step of the budget counts a step back as well as a step forward.

The divider chain (three div2 on the data clock and the divide-by-4 to ck250) starts in one of
32 states drawn from the restart seed. State s starts ck250 cycle n at data-clock rising edge
m = 32 n + s, so cycle n holds half-period edges h = 64 n + 2 s to 64 n + 2 s + 63. The
dividers count clock edges, so a rotation of the data code by 64 codes delays every edge by one
UI and each edge takes the next bit. The word boundary moves by exactly one bit for that reason
and no rule in the model moves it.

The sampler takes the sampler-input waveform at the edge time plus `aperture`, and a data bit
is 1 where the waveform is above 0. `d250[i]` is the sample of data-clock edge 64 n + 2 s + i,
and kept edge j is the sample of edge-clock edge 64 n + 2 s + P[j], with
P = {0, 10, 16, 26, 32, 42, 48, 58}, which lies between `d250[P[j]]` and `d250[P[j] + 1]`.
The model adds no noise and no sampler offset (`noise_rms` and `sampler_offset` are read for
the 1e-12 figures only).

A group reaches the logic

    L = 1 + ceil((cml_latency + cmos_latency) / 4 ns)

ck250 cycles after the cycle that it was sampled in. The first L calls after a restart return
zeros. The ck250 edge at the logic is the data-clock edge that starts the cycle plus
`clock_path`.

The pad time of a data sample is the transmitter edge time of the bit that it took plus
`pad_delay`. The bit taken at sample time t is the last k with t_k + D <= t, where D is the
time at which one 0 to 1 transition, sent through the channel and both CTLE stages at the
present boosts, crosses the midpoint of its two levels.

## DPI face

The functions have C linkage and are declared in `model/vicinal_model.h`. The model holds one
lane, so one simulation process runs one lane.

| function | use |
|---|---|
| `int model_open(const char *params_path)` | reads the parameter file and sets boosts from it, the schedule to PRBS7 payload with 1024 training and 64 alignment words, no ppm and no jitter, then restarts with seed 0. Returns 0, or 1 with a message on stderr for a missing or garbled file (missing, unknown or repeated key, a non-number, a wrong count) |
| `void model_configure(int pattern, double ppm, double sj_uipp, double sj_hz, int train_words, int align_words)` | sets the schedule for the next restart. Pattern 7 or 31 is the payload after training and alignment, 0 sends 0 throughout, and 1 sends PRBS7 throughout |
| `void model_boost(int boost1, int boost2)` | sets the CTLE codes (0 to 7) |
| `void model_restart(int seed)` | restarts the schedule and draws the divider state, transmitter phase and jitter phase from the seed |
| `void model_transmitter_phase(double phase)` | fixes the transmitter's start phase (s after `tx_start`) for every later restart, so a trained code applies to a transistor run with the bench's own timing; a negative phase draws it from the seed again (the default) |
| `void model_edge(uint32_t *data, uint32_t *edges)` | moves to the next ck250 edge and returns the group that reaches the logic at it (`data[0]` = d250[31:0], `data[1]` = d250[63:32], `edges[0]` bits 7:0) |
| `void model_codes(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e)` | the codes that the logic drives from the present edge on (quad = quad0 \| quad1 << 1, w bit j = unit j on Q). Given before the first edge after a restart, they are the codes that the first edge starts with. An edge after the first with no codes given since the restart is an error |
| `void model_cycle(int quad_d, const uint32_t *w_d, int quad_e, const uint32_t *w_e, uint32_t *data, uint32_t *edges)` | `model_edge` and then `model_codes`: one ck250 edge with the codes that the logic drives from it |
| `double model_time(void)` | time of the present ck250 edge at the logic, in seconds, NaN before the first cycle |
| `double model_pad_time(int cycles_ago, int bit)` | pad time of d250[bit] of the group returned cycles_ago calls ago (0 is the present one), NaN for a group not yet delivered or older than 250 cycles |
| `int model_code_faults(void)` | code inputs since `model_open`, restarts included, that were no thermometer, changed the quadrant while the weight was off the shared phase, or moved more than 4 codes. Each of the two codes counts at most once a cycle |
| `int model_waveform(const char *params_path, int boost1, int boost2, const int *bits, int count, double dt, double *out, int out_count)` | sampler-input waveform on t = k dt for bits sent from `tx_start` with no phase offset or jitter (the last bit is held), returns 0 on success |
| `void model_close(void)` | releases the lane |

A testbench calls `model_codes` after the rising edge with the codes that the logic has just
driven, and then `model_edge` for the group that the logic takes at the next rising edge. The
group at an edge was sampled at least one cycle before it, so it never depends on the codes
given at that edge. The first codes after a restart set both interpolators, and they are still
judged against the last codes before it, because the logic's codes run on through a restart of
the link. Only the first codes after `model_open` have nothing to be judged against. The quadrant may
change only in an update whose old and new weights both sit on the shared phase, which is
weight 32 at the boundary after quadrants 0 and 2 and weight 0 at the boundary after quadrants 1
and 3. Crossing a boundary therefore takes an update that reaches the boundary in the old
quadrant and then one that changes only the quadrant bits. A code outside the rules is still
applied (a broken thermometer counts its set units).

In SystemVerilog the functions are imported as below. Verilator's own prototypes in
`Vtop__Dpi.h` have the same types (svBitVecVal is uint32_t), so the header may be included
beside them. `bit` is a keyword in SystemVerilog, so the argument takes another name there.

```systemverilog
import "DPI-C" function int model_open(input string params_path);
import "DPI-C" function void model_configure(input int pattern, input real ppm, input real sj_uipp,
                                             input real sj_hz, input int train_words, input int align_words);
import "DPI-C" function void model_boost(input int boost1, input int boost2);
import "DPI-C" function void model_restart(input int seed);
import "DPI-C" function void model_transmitter_phase(input real phase);
import "DPI-C" function void model_codes(input int quad_d, input bit [31:0] w_d, input int quad_e,
                                         input bit [31:0] w_e);
import "DPI-C" function void model_edge(output bit [63:0] data, output bit [7:0] edges);
import "DPI-C" function void model_cycle(input int quad_d, input bit [31:0] w_d, input int quad_e,
                                         input bit [31:0] w_e, output bit [63:0] data, output bit [7:0] edges);
import "DPI-C" function real model_time();
import "DPI-C" function real model_pad_time(input int cycles_ago, input int bit_index);
import "DPI-C" function int model_code_faults();
import "DPI-C" function void model_close();
```

## IBIS-AMI receiver

The same library, copied to `build/model/vicinal_rx_x86_amd64.so` (the name that the `.ibs`
gives for 64-bit Linux), exports `AMI_Init`, `AMI_GetWave` and `AMI_Close`. Every `AMI_Init`
allocates its own receiver, so several instances can run in one process. The functions return
1 on success and 0 on failure, with the reason in `msg` or in the output parameter string.

| parameter | type | use |
|---|---|---|
| `corner` | String, typ, min or max (default typ) | model parameters built into the library, from the model bench at tt, ss_hot and ff_cold |
| `params_file` | String (default empty) | a model parameter file that replaces the built-in corner, for the project's own tests |
| `boost1`, `boost2` | Integer, 0 to 7 (default 4) | CTLE codes |
| `data_code` | Integer, 0 to 127 (default 0) | data interpolator code that places `clock_times` |

The library carries the parameters of its three corners, so the `.ibs`, the `.ami` and the
library run as shipped with nothing beside them. `model/vicinal_corners.py` writes them into
`model/vicinal_rx_corners.cpp` from one model bench run at each corner
(`signoff sim signoff/lane.toml model --corner C --out DIR`), and the generated file names each
run, its date and the commit of its tree. `AMI_Init` names the corner and its run in `msg`.

`AMI_Init` passes the impulse response and every aggressor row through the linear part of both
stages and their delays, on the caller's sample interval. `AMI_GetWave` passes the waveform
through both stages with their limiters and keeps its state from call to call. The two
therefore differ wherever a stage comes near its limit, and `AMI_GetWave` is the figure of
record. With PRBS7 of 200 mV straight into the receiver at 16 samples a UI, the peak to peak of
the `AMI_GetWave` output lies 2 to 5 % below the linear response at boosts 0 and 0, and 71 to
88 % below at boosts 4 and 4 or 7 and 7, over the three corners
(`python3 model/vicinal_ami_tests.py --compare`, on the corners of the model bench runs on
56a46de, whose stages are limited by their transfer tables). A statistical simulation from
`AMI_Init` alone is therefore optimistic at the higher boosts. With no stage delay the newest
sample is passed through alone, so `AMI_GetWave` never reads past its history. It returns in
`clock_times` each data-clock crossing (rising and falling, from `clock_start`, `clock_rise`,
`clock_fall` and `aperture` at the fixed code) less half a UI, because an AMI simulator samples
half a UI after each clock time. Time 0 is the first sample of the first `AMI_GetWave` call.
The `.ibs` names this 64-bit Linux library alone, because it is the only one that
`model/Makefile` builds. IBIS requires the library and the `.ami` in the folder of the `.ibs` or
below it, so `make -C model` also copies `vicinal_rx.ibs` and `vicinal_rx.ami` into
`build/model/`, and that folder is the model as an integrator loads it.

`model/vicinal_rx.py` is the configurator. It calls `pyibisami.ami.config.mk_model()`, which
writes `vicinal_rx.ami` and, from the template `vicinal_rx.cpp.em`, the receiver class
`vicinal_rx.cpp` that reads the parameters above. It then has `model/vicinal_ibis.py` write
`vicinal_rx.ibs` from the runs of the `ibis` bench. The three files are generated and committed
with their generators. `vicinal_rx.py --without-ibis-runs` writes the `.ami` and the `.cpp`, and
rewrites only the `[Algorithmic Model]` block of the shipped `.ibs`, so a change there needs no
transistor run.

The `[Algorithmic Model]` holds five `[AMI Test Configuration]` blocks (IBIS 8.0, section
10.11), which any client can run against their golden files. `model/vicinal_ami_tests.py`
writes the input and golden files into `model/ami_tests/` from the built library, and
`make -C model` copies them beside the `.ibs`.

| configuration | type | corner | boosts |
|---|---|---|---|
| typ_statistical | Statistical | typ | 4, 4 |
| typ_time_domain | Time_domain | typ | 4, 4 |
| typ_time_domain_boosts_3_2 | Time_domain | typ | 3, 2 (no delay in either stage at tt) |
| min_time_domain | Time_domain | min | 4, 4 |
| max_time_domain | Time_domain | max | 4, 4 |

The impulse input is a unit sample rather than one of height 1/dt, because `check-ami` compares
with an absolute tolerance of 1e-6 and the golden response would otherwise reach 1e11. The
waveform input is 128 bits of PRBS7 at 200 mV and 16 samples a UI. `check-ami` exits 0 for an
`.ibs` without any configuration, so the project's check also requires a pass for each of the
five by name.

## IBIS file

The pin model `vicinal_rx` (Model_type Input) takes C_comp, both clamp tables and both ranges
from `benches/ibis.py`, which simulates `rx_term` loaded by both CTLE stages and their wire loads
as in the lane. Each pin is driven as the lane's transmitter drives it, through 50 ohm with
200 fF of pad, and every boost bit through its 1 kohm logic driver. `make ibis` writes a scratch
configuration `build/scratch/ibis.toml`, runs the bench at tt, ss_hot and ff_cold one after
another with `signoff sim`, and runs the configurator. The generator refuses runs that are
missing, garbled, of another corner or of different commits, and checks its own output before
replacing the shipped file.

| item | how it is made |
|---|---|
| C_comp | imaginary part of the pin admittance over omega at 8 GHz, both pins in antiphase about the transmitter's idle level (vcc - 0.5 V behind 50 ohm), both stages at the `.ami`'s default boost code; typ from tt, min and max the smallest and largest of the three runs |
| [GND Clamp] | pin current returning through vss, against the pin voltage |
| [POWER Clamp] | pin current returning through vcc and vtt (which carries the termination), against vcc less the pin voltage |
| I-V columns | typ tt, min ss_hot, max ff_cold, from -Vcc to 2 Vcc of the highest supply in 91 rows |
| [Temperature Range], [Voltage Range] | the temperature and vcc of each run |
| package, Vinl, Vinh, vdiff | not from a bench, and the file says so |

Each share of the pin current is the change of its rail's current from the undriven pin, so the
CTLE bias stays out of the tables and the two tables add up to the pin current. The DC sweep
moves its source out until the pin itself spans -1.25 vcc to 2.25 vcc, and runs at
reltol = 1e-5 because the current's tolerance times the 50 ohm source otherwise moved the pin by
more than the 5 mV step. The bench also records C_comp with pad_n held still and the admittance
at 8 GHz from one transmitter edge, and the file lists both beside C_comp.

| figure (schematic, estimated pad) | tt | ss_hot | ff_cold |
|---|---|---|---|
| C_comp, boost code 4 | 197.98 fF | 205.96 fF | 188.68 fF |
| C_comp over boost codes 0 to 7 | 175.5 to 203.4 fF | 181.8 to 209.6 fF | 169.7 to 196.2 fF |
| C with pad_n held still | 180.33 fF | 187.14 fF | 173.37 fF |
| C from one transmitter edge | 184.95 fF | 206.90 fF | 173.71 fF |
| termination at the open pin | 49.81 ohm | 54.24 ohm | 45.63 ohm |
| pin current at -1 V (gnd clamp share) | -82.4 mA (-12.3 mA) | -83.7 mA (-21.8 mA) | -84.4 mA (-5.1 mA) |
| pin current at vcc + 1 V (power clamp share) | 36.4 mA (35.0 mA) | 42.2 mA (40.8 mA) | 32.6 mA (31.1 mA) |

`tests/test_ibis.py` checks the bench's measurement code on known answers (a resistor beside a
capacitor through the AC, DC and edge extractions, and a current of the wrong sign), runs the
bench and the generator on ngspice with stand-in cells, and loads the shipped file with
pyibis-ami's `IBISModel`. The shipped file must raise no pyibis-ami warning, give an input
impedance of 35 to 70 ohm, keep every clamp column monotonic, name the run of every column, and
name exactly the libraries that `model/Makefile` builds. Truncated and garbled copies of it must
fail.

## Interpolator mismatch in the jitter budget

The model bench's jitter budget counts the data-minus-edge INL as DJ: the peak-to-peak of
INL_d(c) - INL_e(c + 32) over the 128 data codes c, in ps of the 8 GHz period. Each curve is the
corner's own characterised data-clock INL plus the deviation of one mismatch sample from the
mean curve of the mismatch samples at tt. The corner's curve already carries the nominal INL of
the extracted interpolator at that corner, so only the deviation is added. The data and edge
deviations come from two different samples, because the lane's two interpolators are
independent draws.

`model/pi_mismatch_tt.csv` holds the pair. `make pi-seeds` runs bench `pi` at tt on 16 mismatch
seeds with the extracted interpolator, and `benches/pi_mismatch.py` then writes the file from
that run. The pair is the ordered pair of two different seeds whose own curves give the largest
peak-to-peak of INL_d(c) - INL_e(c + 32), which is the term the budget takes at tt where the
corner's curve equals the seeds' mean. The file's comment lines name the generator, the run and
its commit, and a SHA-256 over `ip/pi.sp` and `layout/pi.py`. The model bench and `make ber`
read the file before anything else and fail if it is missing, garbled or made from other
interpolator sources, and the remedy is to rerun `make pi-seeds` and commit the new file.
The file in use was made while bench `pi` read each code over two periods. It now reads one,
which moved the nominal INL at tt by 0.04 degrees, and the file was not made again for it.

| column | contents |
|---|---|
| `code` | 0 to 127, in order |
| `mean_inl_deg` | mean INL of the seeds, degrees |
| `data_inl_deg` | INL of the data seed, degrees |
| `edge_inl_deg` | INL of the edge seed, degrees |

## Sources

| file | contents |
|---|---|
| `model/parameters.cpp` | the parameter file reader and its checks |
| `model/analog.cpp` | PRBS, transmitter, channel superposition, CTLE stages and limiters |
| `model/lane.cpp` | code decoding, interpolators, dividers, samplers and delivery to the logic |
| `model/dpi.cpp`, `model/vicinal_model.h` | the DPI face |
| `model/ami.cpp`, `model/vicinal_rx.cpp` | the IBIS-AMI receiver (the second generated) |
| `model/corners.h`, `model/vicinal_rx_corners.cpp` | the built-in corner parameters (the second generated) |
| `model/vicinal_rx.py`, `model/vicinal_rx.cpp.em` | the configurator and its template |
| `model/vicinal_corners.py` | writes `vicinal_rx_corners.cpp` from the model bench runs |
| `model/vicinal_ami_tests.py`, `model/ami_tests/` | the AMI test configurations' generator and its files |
| `model/vicinal_rx.ami`, `model/vicinal_rx.ibs` | generated AMI and IBIS files |
| `model/pi_mismatch_tt.csv` | the jitter budget's interpolator mismatch pair (generated by `make pi-seeds`) |

## Speed

The cost was measured over 20000 ck250 cycles (1.28 million bits) with the hand-made test
parameters and PRBS7, on the shared eight-core build machine while other benches ran (load
average near 5.5).

| channel table | jitter | cost a bit |
|---|---|---|
| 1.5 ns (the test file) | none | 0.70 to 0.87 us |
| 1.5 ns (the test file) | 100 ppm and 0.1 UIpp at 1 MHz | 0.79 to 0.99 us |
| 3.5 ns (the same channel, longer table) | none | 0.81 to 1.10 us |

With the 1.5 ns table about 35 % of the time is the channel sum, 30 % the CTLE filters and 23 %
the limiters (tanh limits). The channel sum grows with the length of `channel_step`. The
transfer tables of 61 pairs each made `model_waveform` over 400 000 PRBS7 bits at tt take
0.27 to 0.28 s against 0.23 s with the tanh limits of the same file.

## Tests

`tests/test_model.py` builds the library and checks it against known answers:

- a CTLE stage with one pole against 1 - exp(-t/tau), the stage delay, and the limiter's clip
  level in either stage, with a tanh limit and with a transfer table (beyond its ends, between
  pairs on either side, and on its linear middle)
- the channel superposition of a PRBS against directly summed pulses, on and off the grid
- the pad time of every delivered bit against the bit that it holds, the demux latency, and
  the pad times under a frequency offset and sinusoidal jitter
- the shift of `model_time` for a final code moved by 64 and 8 codes either way, and the
  one-bit word slip for a rotation of 64 codes either way
- the aperture, clock tables written modulo the period, and the divider state drawn per restart
- the schedule with PRBS7 and PRBS31 payloads, and a pattern with no transitions
- a code step given after edge k, which moves every sample of the group that starts after edge k
  and none before it, where codes given one edge late miss that group's first sample
- the code-fault rules, and missing or garbled parameter files
- the IBIS-AMI functions through pyibis-ami (`AMIModel`), the `.ibs` through `IBISModel`, and
  the generated files against a fresh run of the configurator

`tests/test_ami.py` loads the `.ami`'s own defaults with nothing beside the library, checks
each built-in corner against its run, the linear response's DC gain and the limited step, and
builds the library once more with `-D_GLIBCXX_ASSERTIONS` to run both stages with no delay
(boosts 3 and 2, and 4 and 4). It runs `check-ami` on `build/model/vicinal_rx.ibs` and
requires a pass for every configuration, and a changed or missing golden file, or an `.ibs`
without configurations, must fail.

`tests/cases/model_params_test.txt` is a hand-made parameter file for these tests, with an
analytic one-pole channel of 15 dB loss at 8 GHz and linear clock tables.
