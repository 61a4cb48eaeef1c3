# vicinal-edge

vicinal-edge is a 16 GBd NRZ receiver lane in IHP SG13G2 for accelerator-to-accelerator links
over board trace or short twinax. The data path is HBT CML on vcc (2.5 V) and its control is
CMOS on vdd (1.2 V), each within 5 % from -40 to 105 C. The lane takes the pad to a 128-bit
word at 125 MHz with no ADC, DSP or FIFO. Clocking is half-rate (one UI is 62.5 ps and the
Nyquist frequency is 8 GHz).

The data interpolator clocks the whole CML divider chain, so the recovered clock carries the
word boundary. A rotation of the data interpolator by 64 codes (one UI) slips the word by one
bit, which lets word alignment move the clock and never the data. The lane therefore needs no
barrel shifter and no elastic buffer, and its pad-to-word latency repeats to within the
clock recovery's own phase.

## Block diagram

```
bench TX (50 ohm a side, 1 Vppd into 100 ohm, 20 ps edges, 200 fF)
  -> channel (RLGC ladder, 15 dB at 8 GHz)
  -> rx_term (pad, ESD, 2 x 50 ohm rppd to vtt) -> ctle -> ctle --+
       +-> sampler D0 on ck_d rising  -> dmx12 -> d4g0, d4g1
       +-> sampler D1 on ck_d falling -> dmx12 -> d4g2, d4g3
       +-> sampler E0 on ck_e rising  -> dmx12 -> e4g0, e4g1
       +-> sampler E1 on ck_e falling -> dmx12 -> e4g2, e4g3
bench 8 GHz I and Q -> clkbuf x 2 -> pi (data) -> clkbuf -> ck_d -> div2 -> div2 -> div2
                    -> clkbuf x 2 -> pi (edge) -> clkbuf -> ck_e     (4, 2 and 1 GHz)
```

The transistor lane (`ip/rx_lane.sp`) runs from the pads to the eight 4 Gb/s outputs. The
logic (`rtl/`) and the receiver model (`model/`) close the clock recovery loop on the model,
and the transistor lane runs on the codes that the logic finds there. Past the first demux
stage, the data reach 1 Gb/s through twelve 2 mA demux cells (`dmx12_2ma`), two of the four
edge streams are kept by the decimator (`decim`), and eighteen CML-to-CMOS slices
(`c2c_slice`) on one clock cell (`c2c_clk`) give 64 data bits and 8 kept edges at 250 MHz.
These cells have their own benches and a joint run for the edge pairing
(`doc/edge_pairing.md`), and are not part of the transistor lane. The interpolator is drawn
(`layout/pi.py`, `doc/pi_layout.png`), and every interpolator row is judged on its extracted
netlist (capacitance only) in `signoff/pi.toml`. Every lane run of `signoff/lane.toml` simulates
the same extracted netlist.
The benches simulate the extracted fingers that lie in parallel as one multi-finger call each
(`vicinal/fingers.py`), so the extracted lane runs in about the time of the schematic one.

## Results

Every figure below comes from the `signoff run` of both configurations in `.ci/run` on a fresh
clone of commit 599969e (an empty HOME, PATH `/usr/local/bin:/usr/bin:/bin`, nothing else on the
machine) unless a row names another run. `signoff/pi.toml` ended SIGNOFF PASS. `signoff/lane.toml`
ended SIGNOFF OPEN, because the sign-off (version 1.6c) refuses to judge the two locked demux rows,
whose deck has no vdd supply to use, and the locked rows cannot carry the reason it asks for
(`signoff/pending`, tool:); `benches/demux_rows.py` judges those two rows from the sign-off's own
demux runs in `.ci/run`, and every other row passed. The run took 3086 s and 379 CPU minutes,
over the 30 minutes and 220 CPU minutes that a whole run may take (`doc/cpu_plan.md`). It is the
first whole run with the interpolator's 50 uA keepers, every cell behind the lane's outputs on the
lane's clocks, the cell decks on the divided clocks' measured edges and the fourth fault in it;
the runs before it are in `doc/cpu_plan.md` and the design failures where they matter. The
transistor lane uses the drawn
interpolator's extracted netlist, and every other block as a schematic with the kit's devices,
estimated pad capacitance and estimated wire loads (0.18 fF/um on a stated route length for
every net between blocks). A figure marked extracted is from the interpolator's extracted
netlist; the cell benches are schematic. Model figures are from the C++ model with this
corner's fitted parameters, and a rate from the model is an estimate. A transistor run of 512
bits proves no low error rate, and ngspice's devices are silent in a transient.
`doc/datasheet.md` gives every row of the specification with its limit, its value at each
corner, its source and its run, and these tables agree with it.

### Model and logic, every corner

| corner | boosts | trained data code | eye height (noiseless) | eye width at 1e-12 | DJ | latency, worst of 10 retrains | latency spread | ppm tracked | SJ tolerated |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 5 | 45 | 736 mVppd | 0.328 UI | 27.9 ps | 20.66 ns | 0.037 UI | 360 (390 missed) | 0.70 UIpp (0.80 missed) |
| ss_hot | 2, 3 | 41 | 689 mVppd | 0.275 UI | 31.2 ps | 20.89 ns | 0.350 UI | 360 (390 missed) | 0.70 UIpp (0.80 missed) |
| ss_cold | 1, 4 | 43 | 807 mVppd | 0.289 UI | 30.3 ps | 20.87 ns | 0.185 UI | 360 (390 missed) | 0.60 UIpp (0.70 missed) |
| ff_cold | 1, 5 | 49 | 721 mVppd | 0.369 UI | 25.3 ps | 20.50 ns | 0.088 UI | 360 (390 missed) | 0.70 UIpp (0.80 missed) |

The limits are at least 0.25 UI of eye width, at most 40 ns of latency repeating within one UI
over at least ten retrains, and, as stretch rows, 300 ppm and 0.2 UIpp. The eye width is a
model estimate that assumes 1.0 ps rms of RJ plus the integrated noise at the sampler input
(from `.noise`, through the slew rate), with residual ISI from peak distortion, the dither that
the logic bench measures on the model, the largest interpolator step, the data-minus-edge INL
and DCD added as DJ. The interpolator's steps beside each quadrant change are measured one
code at a time from an operating point at the first code of each change, and settled. The
data-minus-edge INL pairs each data code with the edge code 32 above it. Each curve is the
corner's own curve plus the deviation of one mismatch sample from the mean of 16 samples at tt,
data and edge from two different seeds chosen for the widest difference
(`model/pi_mismatch_tt.csv`, generated by `make pi-seeds` on 353ea03; 12.5 ps of DJ at every corner), which
costs about 0.07 UI of eye width against the 20 degree stand-in used before. The latency takes the measured delays of the sampler, the demux cells,
the slices and the clock cell. Both stretch scans run until the loop misses: 390 ppm
(either sign) missed at every corner, and 0.8 UIpp at 10 MHz at every corner but ss_cold, where
0.7 UIpp missed, so the figures are margins, and the model bench prints the first missed value
beside each. `doc/bathtub.png` shows the bathtub at
tt and at ss_hot, and `doc/training_tt.png` the state and data code of a PRBS7 bring-up at tt
on the model, both from this run. The interpolator's largest step enters the DJ as 1.46 to
2.71 ps (1.25 to 1.97 ps before the 50 uA keepers, whose current on the idle side widens the
steps beside each quadrant change), and the eye width at ss_hot moved from 0.273 to 0.275 UI
with the new mismatch pair and dither.

### Transistor lane

Each lane run sends PRBS7 from the bench transmitter through the channel, runs the transistor
lane on the data and edge codes that the logic trained on that corner's model, and counts the
bits at the four 4 Gb/s outputs after the channel's settling as pre-roll. The counted bits run
as two transients side by side, each with its own pre-roll. Both interpolators are the
extracted netlist.

| corner | bit errors | bits | eye height at the sampler input | model eye, same instants | difference | sampling instant from the eye centre | SOA breaches | receiver power |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 520 | 747 mVppd | 738 mVppd | 1.20 % | -0.3 ps | 0 | 292 mW |
| ss_hot | 0 | 512 | 723 mVppd | 692 mVppd | 4.32 % | 1.7 ps | 0 | 270 mW |
| ss_cold | 0 | 512 | 827 mVppd | 808 mVppd | 2.36 % | -0.5 ps | 0 | 258 mW |
| ff_cold | 0 | 520 | 735 mVppd | 722 mVppd | 1.81 % | 2.8 ps | 0 | 317 mW |

The energy at tt is 23.32 pJ/bit. The limits are 0 errors over at least 500 bits, at least 80
mVppd of eye, at most 20 % between the model's eye and the transistors', at most 40 pJ/bit at
tt, and 0 SOA breaches. The SOA count covers ngspice's HBT limits and the bench's own probes of
|Vgs|, |Vgd|, |Vds| and |Vgb| on every thin-oxide device (428 of them, the clock stages behind the outputs among them) over the run. The energy
is the lane's own blocks on vcc and vdd (termination and next-stage loads apart) plus twelve
`dmx12_2ma`, one `decim`, one `c2c_clk` and eighteen `c2c_slice` from their own benches at tt.
The model's eye lies 1.2 to 4.3 % below the transistors'. It sat 14 to 20 % below while each
CTLE stage was limited by a fitted tanh, and each stage is now limited by its own measured DC
transfer (design review R60). `doc/eye_tt.png` shows the eye at the sampler input of this run at tt.

The slip run at tt, made by the lane bench beside its two lane transients on the trained data
code 45, counted 0 wrong edge bits in 136 with the edge code 16 codes early and then late, and,
turning both interpolators 64 codes in steps of 4 every 0.5 ns, moved every 4 Gb/s data stream
by exactly one bit with 0 errors and no missing or extra edge of the 4, 2 and 1 GHz clocks. Its
code lines come from the kit's sg13g2_buf_2 along 200 um of Metal3, as from the logic, and it
counted 0 thin-oxide breaches while the codes moved (`slip_soa`).

### Interpolator, 128 codes, extracted

| corner | INL | largest step | data-minus-edge INL, one curve | largest join difference | oxide breaches while the codes move (worst probe) | pi_op breaches (worst probe) |
|---|---|---|---|---|---|---|
| tt | 4.32 deg | 5.58 deg | 0.62 deg | 0.35 deg | 0 (1.247 V) | 0 (1.200 V) |
| ss_hot | 5.50 deg | 6.84 deg | 0.44 deg | 0.29 deg | 0 (1.188 V) | 0 (1.140 V) |
| ss_cold | 6.30 deg | 7.83 deg | 0.45 deg | 0.34 deg | 0 (1.205 V) | 0 (1.140 V) |
| ff_cold | 4.06 deg | 3.79 deg | 0.59 deg | 0.26 deg | 0 (1.311 V) | 0 (1.260 V) |

Every run gave 128 codes a period and no monotonic violation. The limit is 15 degrees of INL,
met at every corner. Bench `pi` reads each code from two periods after its step, when the code
has acted through the logic's buffer, and starts each of its four runs one code below its
quadrant, so every quadrant change is stepped inside a run and the code read in two runs agrees
within the join difference above. With mismatch (four samples at tt) the INL is 10.77, 12.70,
6.47 and 7.93 degrees, which meets `pi_inl_mismatch`: the core bases are AC-coupled, so the input buffers'
offsets and the clock's duty error no longer reach them. The breaches while the codes move come
from bench `pi`'s stepping run (steps of 4 round the circle, steps of 1 across each quadrant
change and a reset's jump from 95 to 0, each quadrant's first code held 10 ns the first time) with
the codes driven by the kit's sg13g2_buf_2; its worst probe at ff_cold, an on switch gate's |Vgb|,
is 9 mV inside the 1.32 V limit, and the stepping run ran at each corner's own temperature only
(pending `pi_step_temperature_ends`). Bench `pi_op` judges 116 states (every quadrant, weight and
clock level, and vdd alone) at -40 C, the corner's own temperature and 105 C; its worst probe is a
gate at vdd. Both keepers are 50 uA, which holds the idle n_i at 0.94 V at the fast process, 105 C
and high supplies, where 12 uA left it at 1.35 V, and widens the steps beside each quadrant change
by about 1.4 degrees (design failures, interpolator idle node at the hot, fast, high-supply end). The drawn
interpolator is 199.3 by 68.6 um (`doc/pi_layout.png`), DRC clean and matched by LVS; `signoff/pi.toml`
ended SIGNOFF PASS.

### Cells past the first demux stage, every corner

| corner | `demux`: errors, bits, delay, power | `decim`: errors, kept edges, delay, power | `slice`: errors, bits, ck250 to q, CMOS latency | `c2c_clk`, `c2c_slice` power |
|---|---|---|---|---|
| tt | 0, 72, 33.2 ps, 5.03 mW | 0, 32, 23.9 ps, 7.79 mW | 0, 72, 410 ps, 4.44 ns | 2.17 mW, 0.59 mW |
| ss_hot | 0, 72, 39.9 ps, 4.65 mW | 0, 32, 29.4 ps, 7.07 mW | 0, 72, 615 ps, 4.84 ns | 1.81 mW, 0.49 mW |
| ss_cold | 0, 72, 36.5 ps, 4.22 mW | 0, 32, 26.6 ps, 6.52 mW | 0, 72, 588 ps, 4.81 ns | 1.45 mW, 0.39 mW |
| ff_cold | 0, 72, 27.4 ps, 5.49 mW | 0, 32, 19.3 ps, 8.59 mW | 0, 72, 289 ps, 4.17 ns | 2.74 mW, 0.74 mW |

Each deck's clock has the edges and swing that bench `div2` measures on ck2g (demux) or ck1g
(decimator, slices) at the corner (`benches/parts/div2_clock.sp`); the demux and decimator delays
are 1.2 to 2.0 ps longer than on the 30 to 50 ps pulses before.
No cell bench counts a thin-oxide or HBT breach; the closest is |Vgs| of a slice device at
ff_cold, 1.3174 V. On the divided clock `c2c_clk`'s divide-by-4 had reached 1.3206 V there, and
each of its keeper nand outputs now has 2 fF to vss (design failures, cell decks on the divided
clocks). The joint `pairing` run at tt found 0 kept edges off their
place in 32 (`doc/edge_pairing.md`).

### Other figures

| figure | value | limit | run | source |
|---|---|---|---|---|
| differential return loss, 10 MHz to 8 GHz, worst corner | 11.52 dB (ss_hot) | at least 8 | bench `rl` | schematic |
| sampler offset, 8 mismatch samples at tt, 3 sigma about the mean | 7.89 mV | at most 10 | bench `sampler` | schematic |
| logic bench cases on the typical corner's model | 13, 0 failed | at least 8, 0 failed | bench `logic` | model and RTL |
| output bits unknown after reset | 0 | 0 | bench `reset` (Icarus) | RTL |
| channel loss at 8 GHz | 15.0 dB | 15 +- 0.5 | `tests/test_channel.py` | bench part |
| logic's flow: router and antenna violations, setup and hold slack at the slow and fast corners, derate | 0; +0.477 and +0.044 ns slow, +2.783 and +0.057 ns fast; 5 % | 0; at least 0 ns; at least 5 % | bench `flow` (four threads at niceness 10, beside the other benches) | routed logic |
| IBIS C_comp, termination, typ (tt) | 197.98 fF, 49.81 ohm | none | `make ibis` on bb00650 (`doc/model.md`) | schematic |
| sampler offset, 16 mismatch samples at tt | 9.56 mV (10.39 mV with one regeneration instance a side, on 5338481) | at most 10 | `make sampler-seeds` on 2c95a75 (`doc/long_runs.md`) | schematic |

The rows not met and the parts not built stand in `signoff/pending` with their reason: seed 12
of the interpolator's 16 mismatch seeds (20.56 degrees on 353ea03, the best figure 19.70), the
stepping run at the temperature ends, the whole run's time, and the two demux rows that the
sign-off refuses (tool:). The whole run of 599969e took 3086 s and 379 CPU minutes on 8 cores
alone, over the 30 minutes and 220 CPU minutes that a whole run may take; the lane benches took
43.9, 35.2, 33.0, 33.5 minutes of their 60 (`doc/cpu_plan.md`).

## Use

The lane needs the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`,
ngspice 45, any Python 3 with its `venv` module, Verilator, Icarus Verilog, g++ and the sign-off command `signoff`,
which is installed on the design machines and is a tool the project needs. `signoff` judges
every row of the specification from the project's benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| command | what it does |
|---|---|
| `make setup` | makes the virtual environment `build/venv` from the `python3` on PATH with the packages of `requirements.txt`, which every target then uses, and installs Verilator, Icarus and g++ from Debian where missing |
| `make build` | builds the model library, the logic bench and the interpolator's GDS (`build/gds/pi.gds`, with KLayout) |
| `make lane` | runs the lane bench at tt through `signoff sim` (`CORNER=ss_cold` for another corner) |
| `make slip` | runs the slip bench at tt by hand (edge outputs early and late, and the word slip) |
| `make test` | builds, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws `doc/channel.png`, and the eye, bathtub and training plots of the last `signoff run` in `build/signoff`, each title naming `RUN` (the commit by default) |
| `make flow` | runs the logic through the OpenROAD flow by hand and prints the figures read from its reports (bench `flow` runs the same in CI) |
| `make ibis` | runs the receiver pin's IBIS bench at tt, ss_hot and ff_cold and regenerates `model/vicinal_rx.ibs`, `.ami` and `.cpp` |
| `make crossed` | runs each block's shortest bench at the six crossed corners and tt (`doc/crossed_corners.md`) |
| `make sampler-seeds`, `make pi-seeds`, `make prbs31-long`, `make ber` | the long sweeps: the sampler's offset and the interpolator's INL over 16 mismatch seeds, 512 million PRBS31 bits on the model, and the model's error-rate estimate (`doc/long_runs.md`) |

Any bench runs by hand with `signoff sim signoff/lane.toml BENCH --corner C` (bench `pi` with
`signoff/pi.toml`), with `build/venv/bin` first on PATH, so hand runs and CI share one corner
header. `.ci/run` runs `make test` (which sets up what it uses) and prints
the pending list and the time of each bench. The two configurations, `signoff/lane.toml`
(kind models, every row of the specification but the interpolator's) and `signoff/pi.toml` (kind
analog, the drawn interpolator with DRC, LVS, extraction and every interpolator row), run side by
side.
The crossed corners and the long sweeps are make targets outside CI, and their results are
recorded in `doc/` with the commit and command that made them.

## Files

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `rx_lane.sp`, the lane top with its wire loads |
| `layout/` | the interpolator's layout script and its picture |
| `rtl/` | the logic in SystemVerilog (`doc/logic.md`) |
| `flow/` | the logic's OpenROAD flow: its `config.mk`, SDC and two Tcl steps |
| `model/` | the receiver model in C++: the lane model with its DPI face, and the IBIS-AMI receiver with its `.ami`, `.ibs` and pyibis-ami configurator (`doc/model.md`) |
| `benches/lane.py` | the `lane`, `model` and `slip` benches: characterisation, the model's parameters, training, the transistor runs |
| `benches/pi.py`, `benches/pairing.py` | the interpolator over its 128 codes, and the joint run of the demux cells, decimator and slices |
| `benches/demux.sp`, `benches/decim.sp`, `benches/slice.sp` | the 2 mA demux cell, the decimator, and two slices on one clock cell, each clocked with the edges and swing that bench `div2` measures on ck2g or ck1g at the corner (`benches/parts/div2_clock.sp`) |
| `benches/demux_rows.py` | judges the locked demux rows from the sign-off's own demux runs while the sign-off refuses them (`signoff/pending`, tool:) |
| `benches/logic/`, `benches/reset/` | the Verilator bench around the model, and the Icarus reset test |
| `benches/rl.sp`, `benches/sampler.sp`, `benches/pi_op.py` | return loss, sampler offset, and the interpolator's operating points |
| `benches/flow.py` | the logic's OpenROAD flow run and the figures read from its reports |
| `benches/ibis.py` | the receiver pin's IBIS bench (clamp tables, termination and C_comp) |
| `benches/div2.py` | the dividers on the lane's data clock path with the lane's loads (run by hand; no row uses it) |
| `benches/crossed_corners.py`, `benches/sampler_seeds.py`, `benches/prbs31_long.py`, `benches/ber.py` | the crossed-corner sweep and the long sweeps |
| `benches/blocks/` | the blocks' own benches, run by hand while designing |
| `benches/oxide.py` | the deck benches' post script, which reads every thin-oxide and HBT limit of the cells under test from the run's saved node voltages |
| `benches/parts/` | the channel, a bench part, the generators of the decimator's and slices' decks, `oxide_nodes.py`, which writes each deck's list of saved nodes, and `clock_loads.sp`, the clock input stages of dmx12_2ma and c2c_clk as ck1g loads (`benches/blocks/clock_loads.sp` compares them with the whole cells) |
| `vicinal/` | deck building, characterisation and measurement code, the model's analysis (fits, peak distortion, timing budget, parameter file) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the design review, design failures, CPU plan, crossed corners, long runs, references for the logic and the model, plots |

## Lane and model benches

Both benches are one script, `benches/lane.py`, with every block as a cell. At each corner it
first characterises the blocks in decks cut from `rx_lane` with their own wire loads and next
stages, run side by side: the channel's step at the CTLE input, the front end's AC response
for every boost code, each CTLE stage's DC transfer, the data clock's crossings, the sampler's
aperture, the integrated noise at the sampler input and the cells' clock-to-output delays. The
data clock runs as four decks, one a quadrant, each from the operating point at the last code of
the quadrant below, one code at a time into the quadrant's first two codes and then through every
fourth code, each code held until it has settled (10 periods for a quadrant's first code, 6 for
the next and 4 for the others) and read over its last period. `vicinal/params.py` fits each CTLE stage and code with
one zero, two poles and a delay, takes each stage's large-signal limit from its DC transfer,
and writes the model's parameter file. The boosts are chosen by peak distortion
(`vicinal/pda.py`). The logic bench then trains the RTL on that corner's model.

The `model` bench goes on to the model's eye at the sampler input (noiseless, the same PRBS7
bits and sampling instants as the lane), the timing budget at 1e-12 with 1.0 ps rms of RJ
assumed, and ten retrains from random start phases and divider states for the latency rows.
The `lane` bench runs PRBS7 through the transistor lane on the trained data and edge codes,
with 512 counted bits in two transients of 256 side by side, each with the channel's settling
time as pre-roll, whose bits and errors add. The four data outputs are
decided at every edge of the 2 GHz clock `ck2g` that the next demux stage captures on,
interleaved in the order d4g0, d4g2, d4g1, d4g3, and compared with the sent pattern at its
best cyclic offset. Behind the outputs and on ck2g and ck1g hang the cells that silicon puts
there, each as its clock input stage with its own bias (`benches/parts/clock_loads.sp`): the
four second-rank `dmx12_2ma` on the inverted ck2g with their data pins on d4g0..3, and on ck1g
the eight third-rank `dmx12_2ma`, `c2c_clk` and the decimator with its whole input filters on
e4g0..3; each loads its clock within 0.4 % of the whole cell (`benches/blocks/clock_loads.sp`).
The model's eye is evaluated at the lane's own sampling instants for the comparison row. Every large deck gets its initial guesses from each block's own operating
point, the lane deck on its bias nets too, and at ff_cold the lane deck goes from a failed
Newton step straight to source stepping (`doc/design_failures.md` says why). At tt the lane
bench also runs the `demux`, `decim` and `slice` decks for the energy row, and the model bench
runs them at every corner for the latency terms. Each bench runs its whole characterisation in
its own folder, and no bench reads another's runs. The model bench runs its four clock decks
first, and where the data clock does not turn once over the codes it prints the eye width's upper
bound from the clock's own steps, INL and duty error and ends there, so the fourth fault costs
each corner only its clock decks.

The slip run is made by the lane bench at tt beside its lane run, with its figures printed
under names that start with `slip_`, and by the `slip` bench alone (`make slip`). It uses the
same characterisation and training and runs the same lane with codes that change during the
run: the edge code 16 codes early and then 16 codes late, counting wrong `e4g` bits, and then both
interpolators turned 64 codes in steps of 4, one step a nanosecond (the logic steps at most
once a word, so the run compresses time). It shows every data stream moved by exactly one bit,
with no error outside the slip and no missing or extra edge of the 4, 2 and 1 GHz clocks.
