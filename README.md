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

The transistor lane (`ip/rx_lane.sp`) runs from the pads to the eight 4 Gb/s outputs. The CML
demux tree past the first stage, the edge decimator, the CML-to-CMOS slices and the logic are
not built yet (see `signoff/pending`).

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

The lane needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3.11 with numpy, and
the sign-off command `signoff`, which is installed on the design machines. `signoff` judges
every row of the specification from the project's benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt (`CORNER=ss_cold` for another corner) and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws `doc/channel.png` and the eye of the last lane run |

`.ci/run` installs the Python packages, runs `make test`, and prints the pending list and the
time of each bench.

## Files

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `rx_lane.sp`, the lane top |
| `benches/lane.py` | the lane bench: characterisation, code placement and the transistor run |
| `benches/rl.sp` | return loss at the pad |
| `benches/blocks/` | the blocks' own benches, run by hand while designing |
| `benches/parts/channel.sp` | the channel, a bench part |
| `benches/behavioural/` | behavioural stand-ins with the blocks' ports, used only to close the lane bench (`make lane-behavioural`, 0 errors in 512 bits at tt) |
| `vicinal/` | the measurement code (PRBS, bit comparison, eye, crossings, raw files, code map) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design failures and plots |

## Lane bench

At each corner the bench first runs the front end (bench TX, channel, `rx_term` and both CTLE
stages loaded by four samplers) for boost codes 3 to 7 and keeps the code with the widest inner
eye (codes 0 to 2 leave the eye nearly closed). It then steps the data interpolator through every fourth code in one transient to find
the delay of the data clock at the samplers, and measures the sampler's aperture offset with a
200 mVppd data step. The data code is the one whose clock crossing, plus the aperture offset,
lands closest to the eye centre, and the edge code is the data code plus 32. The lane then
runs PRBS7 for 100 bits of pre-roll and 512 counted bits. The four data outputs are decided at
every edge of the 2 GHz clock `ck2g` that the next demux stage captures on, interleaved in the
order d4g0, d4g2, d4g1, d4g3, and compared with the sent pattern at its best cyclic offset.
The three dividers start from the operating point, and every large deck gets its initial
guesses from each block's own operating point (`doc/design_failures.md` says why).

Until the logic trains the interpolator codes on the model, the codes come from this
placement, and the pending row `lane_codes_from_logic` says so.
