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
  -> rx_term (pad, ESD, 2 x 50 ohm rppd to vcc) -> ctle -> ctle --+
       +-> sampler D0 on ck_d rising  -> dmx12 -> d4g0, d4g1
       +-> sampler D1 on ck_d falling -> dmx12 -> d4g2, d4g3
       +-> sampler E0 on ck_e rising  -> dmx12 -> e4g0, e4g1
       +-> sampler E1 on ck_e falling -> dmx12 -> e4g2, e4g3
bench 8 GHz I and Q -> clkbuf x 2 -> pi (data) -> clkbuf -> ck_d -> div2 -> div2 -> div2
                    -> clkbuf x 2 -> pi (edge) -> clkbuf -> ck_e     (4, 2 and 1 GHz)
```

The transistor lane (`ip/rx_lane.sp`) runs from the pads to the eight 4 Gb/s outputs. The
logic (`rtl/`) and the receiver model (`model/`) close the clock recovery loop on the model,
and the transistor lane runs on the codes that the logic finds there. The CML demux tree past
the first stage, the edge decimator and the CML-to-CMOS slices are not built yet (see
`signoff/pending`).

## Results

Every figure below is from the schematic with the kit's devices, estimated pad capacitance and
estimated wire loads. None is from the model or an extracted layout yet. A transistor run of
512 bits proves no low error rate, and ngspice's devices are silent in a transient.

The lane figures come from bench `lane` in the `signoff run` of `.ci/run` on a fresh clone.
Each run counts 512 bits (516 at ss_hot and ff_cold) at the four 4 Gb/s outputs after 100 bits
of pre-roll.

| corner | bit errors | eye height at the sampler input | sampling instant from the eye centre | SOA breaches | data code | lane power with its loads |
|---|---|---|---|---|---|---|
| tt | 0 | 754 mVppd | 7.6 ps | 0 | 108 | 424 mW |
| ss_hot | 0 | 756 mVppd | 2.4 ps | 0 | 39 | 390 mW |
| ss_cold | 0 | 847 mVppd | 1.9 ps | 0 | 106 | 372 mW |
| ff_cold | 0 | 733 mVppd | 4.2 ps | 5 (pending) | 113 | 460 mW |

The specification's limits are 0 errors, at least 80 mVppd of eye and 0 SOA breaches. The SOA
count covers ngspice's HBT limits and the bench's own probes of |Vgs| and |Vds| on 412
thin-oxide devices. The lane power includes the eight next-stage demux cells that load the
outputs, so it is not the energy figure.

| figure | value | limit | run | source |
|---|---|---|---|---|
| differential return loss, 10 MHz to 8 GHz, worst corner | 11.6 dB (ss_hot) | at least 8 | `benches/rl.sp` | schematic |
| channel loss at 8 GHz | 15.0 dB | 15 +- 0.5 | `tests/test_channel.py` | bench part |
| interpolator INL, 128 codes, tt | 3.0 deg | at most 15 | `benches/blocks/pi_sweep.py` | schematic |

`doc/eye_tt.png` shows the eye at the sampler input from that run, folded on the data
clock's rising crossings, and `doc/channel.png` the channel's loss and pulse response.

The figures of the other rows are printed by `signoff run` and listed in `signoff/pending`
while they are unmet. The lane bench takes 21 to 38 minutes a corner, against the 15 minutes
that the plan allows. The five SOA breaches at ff_cold are vdd inverters that ring to 1.321 to 1.325 V.

## Use

The lane needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3.11 with the packages
of `requirements.txt`, Verilator, Icarus Verilog, g++ and the sign-off command `signoff`,
which is installed on the design machines and is a tool the project needs. `signoff` judges
every row of the specification from the project's benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| command | what it does |
|---|---|
| `make setup` | installs the Python packages, and Verilator, Icarus and g++ from Debian where missing |
| `make build` | builds the model library and the logic bench |
| `make lane` | runs the lane bench at tt through `signoff sim` (`CORNER=ss_cold` for another corner) |
| `make test` | builds, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws `doc/channel.png` and the eye of the last lane run |

Any bench runs by hand with `signoff sim signoff/lane.toml BENCH --corner C`, so hand runs and
CI share one corner header. `.ci/run` runs `make test` (which sets up what it uses) and prints
the pending list and the time of each bench.

## Files

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `rx_lane.sp`, the lane top with its wire loads |
| `rtl/` | the logic in SystemVerilog (`doc/logic.md`) |
| `model/` | the receiver model in C++: the lane model with its DPI face, and the IBIS-AMI receiver with its `.ami`, `.ibs` and pyibis-ami configurator (`doc/model.md`) |
| `benches/lane.py` | the `lane` and `model` benches: characterisation, the model's parameters, training, the transistor run |
| `benches/logic/`, `benches/reset/` | the Verilator bench around the model, and the Icarus reset test |
| `benches/rl.sp`, `benches/sampler.sp`, `benches/pi_op.py` | return loss, sampler offset, and the interpolator's operating points |
| `benches/blocks/` | the blocks' own benches, run by hand while designing |
| `benches/parts/channel.sp` | the channel, a bench part |
| `vicinal/` | deck building, characterisation and measurement code, the model's analysis (fits, peak distortion, timing budget, parameter file) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review, design failures, CPU plan, crossed corners, references for the logic and the model, plots |

## Lane and model benches

Both benches are one script, `benches/lane.py`, with every block as a cell. At each corner it
first characterises the blocks in decks cut from `rx_lane` with their own wire loads and next
stages, run side by side: the channel's step at the CTLE input, the front end's AC response
for every boost code, each CTLE stage's DC transfer, the data clock's crossings for every
fourth interpolator code, the sampler's aperture, the integrated noise at the sampler input
and the cells' clock-to-output delays. `vicinal/params.py` fits each CTLE stage and code with
one zero, two poles and a delay, takes each stage's large-signal limit from its DC transfer,
and writes the model's parameter file. The boosts are chosen by peak distortion
(`vicinal/pda.py`). The logic bench then trains the RTL on that corner's model.

The `model` bench goes on to the model's eye at the sampler input (noiseless, the same PRBS7
bits and sampling instants as the lane), the timing budget at 1e-12 with 1.0 ps rms of RJ
assumed, and ten retrains from random start phases and divider states for the latency rows.
The `lane` bench runs PRBS7 through the transistor lane on the trained data and edge codes,
with the channel's settling time as pre-roll and 512 counted bits. The four data outputs are
decided at every edge of the 2 GHz clock `ck2g` that the next demux stage captures on,
interleaved in the order d4g0, d4g2, d4g1, d4g3, and compared with the sent pattern at its
best cyclic offset. The model's eye is evaluated at the lane's own sampling instants for the
comparison row. Every large deck gets its initial guesses from each block's own operating
point (`doc/design_failures.md` says why).
