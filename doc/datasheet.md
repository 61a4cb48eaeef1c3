# vicinal-edge receiver lane

vicinal-edge is a 16 GBd NRZ receiver lane in IHP SG13G2 for short chip-to-chip links. It
takes the differential pad through a 15 dB channel at 8 GHz to a 128-bit word at 125 MHz with
no ADC, DSP or FIFO. The data path is HBT CML on vcc (2.5 V) and the control and logic are
CMOS on vdd (1.2 V). Two CTLE stages with a 3-bit boost each drive four master-slave CML
samplers, two on the data clock and two on the edge clock, half rate. Two phase interpolators
of 128 codes a period make the data and edge clocks from an 8 GHz I and Q pair, and the data
interpolator also clocks the CML divider chain, so a rotation of 64 codes (one UI) slips the
word by exactly one bit. The logic runs a bang-bang clock recovery from the kept edges, trains
itself to RUN on the link partner's training schedule (Lane logic, Word alignment), aligns the
word by rotating the clock and checks PRBS7 or PRBS31 payloads.

## Block diagram

```
bench TX -> channel (15 dB at 8 GHz)
  -> rx_term (pad, ESD, 2 x 50 ohm to vtt) -> ctle -> ctle --+
       +-> sampler D0 on ck_d rising  -> dmx12 -> d4g0, d4g1
       +-> sampler D1 on ck_d falling -> dmx12 -> d4g2, d4g3
       +-> sampler E0 on ck_e rising  -> dmx12 -> e4g0, e4g1
       +-> sampler E1 on ck_e falling -> dmx12 -> e4g2, e4g3
8 GHz I, Q -> clkbuf x 2 -> pi (data) -> clkbuf -> ck_d -> div2 -> div2 -> div2 (4, 2, 1 GHz)
           -> clkbuf x 2 -> pi (edge) -> clkbuf -> ck_e
d4g0..3 -> 12 x dmx12_2ma -> 1 Gb/s --+
e4g0..3 -> decim (2 of 4 edge streams) +-> 18 x c2c_slice on c2c_clk -> d250[63:0], e250[7:0]
d250, e250 at 250 MHz -> rx_logic -> word[127:0] at 125 MHz, codes, boosts, registers
```

## Pins

The analog lane (`ip/rx_lane.sp`):

| pin | direction | meaning |
|---|---|---|
| pad_p, pad_n | in | the line, terminated 50 ohm a side to vtt |
| cki_p/n, ckq_p/n | in | 8 GHz I and Q clock, CML |
| b1_0..2, b2_0..2 | in | CTLE boost codes, CMOS (from b1, b2 of the logic) |
| dquad0..1, dw0..31 | in | data interpolator: Gray quadrant and thermometer weight, CMOS |
| equad0..1, ew0..31 | in | edge interpolator, the data code plus 32 |
| d4g0..3_p/n, e4g0..3_p/n | out | data and edge bits at 4 Gb/s, CML |
| ck2g_p/n, ck1g_p/n | out | the divided data clock for the next demux stages, CML |
| ib_* (25 pins) | in | 100 uA reference current for each block's mirror |
| vtt | supply | termination supply, at vcc |
| vcc, vdd, vss | supply | 2.5 V CML, 1.2 V CMOS, ground |

### Supply order

vdd comes up before vcc and vtt, and goes down after them. The states that this order allows
are all supplies off, vdd alone, and all supplies on; vcc or vtt without vdd is not allowed.
Without vdd, the interpolator's select drivers and the off level of its sign switches (vlo)
have no supply, and the switch gates settle near 0 V under core emitters at 1.39 to 1.62 V
(a hand deck of the design review, not one of this project's benches), which puts more than
1.32 V across the sign switches' gates. Bench `pi_op` judges vdd alone in eight states
(each quadrant at weights 0 and 32, with vcc, the reference currents and the clocks at 0 V)
at every corner's process and supplies and at -40, the corner's own and 105 C, beside the
108 powered states.

The logic (`rtl/rx_logic.sv`, described in `doc/logic.md`):

| port | direction | clock | meaning |
|---|---|---|---|
| ck250 | in | | 250 MHz from c2c_clk |
| por_n | in | async | power-on reset, the only reset of the interpolator codes |
| rst_n | in | async | reset, released on ck250 through two flip-flops, leaving the interpolator codes to walk |
| d250[63:0], e250[7:0] | in | ck250 | data bits and kept edges from the slices |
| clk125 | out | | the word clock, ck250 / 2 |
| word[127:0], word_valid | out | clk125 | the word, word[0] first in time, valid in RUN |
| quad_d, w_d, quad_e, w_e | out | clk125 | interpolator codes |
| b1[2:0], b2[2:0] | out | clk125 | CTLE boosts from BOOST |
| state[2:0], status[3:0] | out | clk125 | sequencer state and FAIL status |
| reg_addr, reg_wdata, reg_we | in | clk125 | register bus |
| reg_rdata, reg_error | out | clk125 | read data and error, one clk125 cycle after the address |
| pattern[127:0] | out | clk125 | PRBS generator output |

## Registers

Every register is 32 bits. An address outside the table reads 0 with reg_error asserted, and a
write to it or to a read-only register is ignored with reg_error asserted.

| address | name | access | reset | meaning |
|---|---|---|---|---|
| 0x00 | ID | r | 0x56450001 | identification |
| 0x01 | CONTROL | rw | 0x0 | bit 0 restart, bit 1 clear errors (both write 1), bit 2 pattern (0 PRBS7, 1 PRBS31), bit 3 generator on |
| 0x02 | BOOST | rw | 0x44 | bits 2:0 b1, bits 6:4 b2 |
| 0x03 | START_CODE | rw | 0x0 | bits 6:0, data code that RESET walks to |
| 0x04 | GAIN_ACQUIRE | rw | 0x02000060 | bits 7:0 Kp in 1/64 code, bits 27:16 Ki in 2^-16 code a word |
| 0x05 | GAIN_TRACK | rw | 0x00400010 | as GAIN_ACQUIRE |
| 0x06 | ACQUIRE_WORDS | rw | 1024 | words with the acquisition gains |
| 0x07 | LOCK_TIMEOUT | rw | 2560 | words in ACQUIRE before FAIL 1 |
| 0x08 | LOCK_WINDOW | rw | 0x10000100 | bits 11:0 window in words, bits 31:16 minimum transitions |
| 0x09 | ALIGN_TIMEOUT | rw | 8192 | words in ALIGN before FAIL 3 or 4 |
| 0x10 | STATUS | r | 0x0 | bits 2:0 state, bits 7:4 status, bit 8 word_valid, bit 9 payload counting, bits 22:16 rotation |
| 0x11 | ERRORS | r | 0x0 | payload bit errors |
| 0x12 | WORDS | r | 0x0 | payload words checked |
| 0x13 | CODES | r | 0x00042000 after por_n | bits 6:0 data code, bits 14:8 edge code, bits 17:16 quad_d, bits 19:18 quad_e |
| 0x14 | INTEGRAL | r | 0x0 | integral term, signed, 2^-16 code a word |
| 0x15 | SLIP | r | 0x0 | last slip requested, signed codes |

## Figures

Every row of the specification is listed below with its limit and its value at each corner,
from one whole sign-off run. The source column says what was simulated: the transistor lane
uses the kit's devices with estimated pad capacitance and estimated wire loads (0.18 fF/um on
a stated route length for every net between blocks) and the interpolator's extracted netlist
(capacitance only); rows of bench pi are on the extracted interpolator; model rows are from
the C++ model with that corner's fitted parameters. A rate from the model is an estimate: the
eye width at 1e-12 assumes 1.0 ps rms of random jitter plus the integrated noise at the
sampler input, with the deterministic terms added linearly. A transistor run of about 512
bits proves no low error rate. The rows still open are listed in `signoff/pending` with their
best figure and the attempts made.

<!-- figures: begin -->
| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | other runs | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | PRBS7 at 16 GBd through the channel, errors at the four 4 Gb/s outputs, transistors, typical | at most 0 | errors | 0 |  |  |  |  | schematic, extracted interpolator |
| prbs | PRBS7 at 16 GBd through the channel with the extracted interpolator, errors at the four 4 Gb/s outputs, transistors | at most 0 | errors | 0 | 0 | 0 | 0 |  | schematic, extracted interpolator |
| prbs_bits | bits compared at the four 4 Gb/s outputs in one transistor run (a short run proves no low error rate) | at least 500 | bits | 520 | 512 | 512 | 520 |  | schematic, extracted interpolator |
| eye_height | inner eye height at the sampler input, PRBS7 through the channel, transistors | at least 80 | mVppd | 746.9 | 722.9 | 827.2 | 735.3 |  | schematic, extracted interpolator |
| return_loss | differential return loss at the pad, 10 MHz to 8 GHz, untrimmed termination, transistors | at least 8 | dB | 12.12 | 11.52 | 11.66 | 12.63 |  | schematic |
| energy | analog blocks, clock buffers and dividers on both supplies: the lane run plus the benched cells times their count | at most 40 | pJ/bit | 23.32 |  |  |  |  | schematic, extracted interpolator |
| sampler_offset | input-referred offset of the CML master-slave sampler, 3 sigma about the mean | at most 10 | mV |  |  |  |  | 7.886 (tt, 3sigma of 8 samples) | schematic |
| soa | safe-operating-area breaches over the lane run (HBT Vce, Vbe, Vbc against the kit's limits) | at most 0 | warnings | 0 | 0 | 0 | 0 |  | schematic, extracted interpolator |
| demux_cell | the remaining CML 1:2 demux cell at its fastest rate, bits through it compared, transistors | at most 0 | errors | not measured |  |  |  |  | schematic |
| decimator | the CML edge decimator, kept edges compared, transistors | at most 0 | errors | 0 | 0 | 0 | 0 |  | schematic |
| cmos_slice | one CML-to-CMOS 1:4 slice, 1 Gb/s in, four 250 Mb/s outputs compared, transistors | at most 0 | errors | 0 | 0 | 0 | 0 |  | schematic |
| demux_bits | bits compared through the remaining CML 1:2 demux cell in one run | at least 64 | bits | not measured |  |  |  |  | schematic |
| decimator_bits | kept edges compared through the CML edge decimator in one run | at least 32 | bits | 32 | 32 | 32 | 32 |  | schematic |
| cmos_slice_bits | bits compared through the CML-to-CMOS slices in one run | at least 64 | bits | 72 | 72 | 72 | 72 |  | schematic |
| eye_width | eye width at 1e-12, a model estimate with 1.0 ps rms RJ, parameters from this corner's block runs | at least 0.25 | UI | 0.3284 | 0.2746 | 0.2894 | 0.3689 |  | model |
| latency | pad-to-word latency, transistor delay plus logic cycles, worst of the retrains, model and logic | at most 40 | ns | 20.66 | 20.89 | 20.87 | 20.5 |  | model |
| latency_repeat | spread of the pad-to-word latency over the retrains from random start phases, model and logic | at most 1 | UI | 0.0365 | 0.3499 | 0.1846 | 0.0876 |  | model |
| latency_retrains | retrains from random start phases behind the latency rows | at least 10 | retrains | 10 | 10 | 10 | 10 |  | model |
| eye_agreement | model against transistors on eye height at the sampler input, same corner, same pattern | at most 20 | % | 1.2 | 4.32 | 2.36 | 1.81 |  | schematic, extracted interpolator |
| logic_bench | failed cases of the self-checking logic bench, loops closed around the model | at most 0 | cases | 0 |  |  |  |  | model and RTL |
| logic_cases | cases run by the logic bench, a pattern with no transitions and a calibration that cannot succeed among them | at least 8 | cases | 13 |  |  |  |  | model and RTL |
| logic_reset | output bits unknown after reset, Icarus | at most 0 | bits | 0 |  |  |  |  | RTL |
| flow_violations | router and antenna violations after the stock OpenROAD flow | at most 0 | violations | 0 |  |  |  |  | routed logic |
| setup_slack_slow | worst setup slack at the kit's slow corner with a 5 % derate | at least 0 | ns | 0.477 |  |  |  |  | routed logic |
| hold_slack_slow | worst hold slack at the kit's slow corner with a 5 % derate | at least 0 | ns | 0.044 |  |  |  |  | routed logic |
| setup_slack_fast | worst setup slack at the kit's fast corner with a 5 % derate | at least 0 | ns | 2.783 |  |  |  |  | routed logic |
| hold_slack_fast | worst hold slack at the kit's fast corner with a 5 % derate | at least 0 | ns | 0.057 |  |  |  |  | routed logic |
| flow_derate | on-chip-variation derate applied, early and late, in the flow's timing | at least 5 | % | 5 |  |  |  |  | routed logic |
| ppm_tracking | largest frequency offset tracked with no error, model and logic | at least 300 | ppm | 360 | 360 | 360 | 360 |  | model |
| jitter_tolerance | sinusoidal jitter tolerated above the CDR bandwidth, model and logic | at least 0.2 | UIpp | 0.7 | 0.7 | 0.6 | 0.7 |  | model |
| edge_pairing | kept edges at the slice outputs that differ from the edge sent between d250[P[j]] and d250[P[j] + 1], demux tree, decimator and slices, transistors | at most 0 | edges | 0 |  |  |  |  | schematic |
| edge_pairing_edges | kept edges compared through the demux tree, decimator and slices in one run | at least 32 | edges | 32 |  |  |  |  | schematic |
| edge_outputs | wrong e4g bits with the edge code 16 codes early and then 16 codes late, transistors | at most 0 | errors | 0 |  |  |  |  | schematic, extracted interpolator |
| edge_outputs_bits | e4g bits compared at the early and late edge codes in one run | at least 128 | bits | 136 |  |  |  |  | schematic, extracted interpolator |
| word_slip | data bits wrong before and after both interpolators turn 64 codes in steps of 4, plus one unless every 4 Gb/s stream moved by exactly one bit, transistors | at most 0 | errors | 0 |  |  |  |  | schematic, extracted interpolator |
| word_slip_bits | data bits compared before and after the slip in one run | at least 256 | bits | 292 |  |  |  |  | schematic, extracted interpolator |
| slip_clocks | missing or extra edges of the 4, 2 and 1 GHz clocks while both interpolators turn | at most 0 | edges | 0 |  |  |  |  | schematic, extracted interpolator |
| slip_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V and the kit's HBT warnings in the lane while both interpolators turn, codes from the logic's buffers, extracted interpolator | at most 0 | warnings | 0 |  |  |  |  | schematic, extracted interpolator |
| pi_op_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V in the interpolator and its clock buffers at 116 operating points (every quadrant, weight and clock level, and vdd alone) at -40 C, the corner's own temperature and 105 C, extracted | at most 0 | probes | 0 | 0 | 0 | 0 |  | extracted |
| slice_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V, HBT Vce and Vbe over 1.6 V and the kit's HBT warnings in c2c_clk and both slices over the slice run, transistors | at most 0 | warnings | 0 | 0 | 0 | 0 |  | schematic |
| decim_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V, HBT Vce and Vbe over 1.6 V and the kit's HBT warnings in the edge decimator over its run, transistors | at most 0 | warnings | 0 | 0 | 0 | 0 |  | schematic |
| demux_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V, HBT Vce and Vbe over 1.6 V and the kit's HBT warnings in the demux cell under test over its run, transistors | at most 0 | warnings | 0 | 0 | 0 | 0 |  | schematic |
| sampler_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V, HBT Vce and Vbe over 1.6 V and the kit's HBT warnings in the sampler over its offset ramp, transistors | at most 0 | warnings | 0 | 0 | 0 | 0 |  | schematic |
| pi.pi_inl | interpolator INL over its 128 codes, untrimmed, extracted layout | at most 15 | deg | 4.324 | 5.5 | 6.302 | 4.061 |  | extracted |
| pi.pi_steps | interpolator codes per 8 GHz period, extracted | at least 128, at most 128 | codes | 128 | 128 | 128 | 128 |  | extracted |
| pi.pi_monotonic | interpolator steps that do not advance the phase, wrap included, extracted | at most 0 | steps | 0 | 0 | 0 | 0 |  | extracted |
| pi.pi_inl_mismatch | interpolator INL with device mismatch, untrimmed, every sample | at most 15 | deg |  |  |  |  | 10.77 (tt sample 1), 12.7 (tt sample 2), 6.47 (tt sample 3), 7.929 (tt sample 4) | extracted |
| pi.pi_step_soa | thin-oxide \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| over 1.32 V in the interpolator and its clock buffers while the logic's buffers move its codes (steps of 4 round the circle, steps of 1 across each quadrant change, a reset's jump, each quadrant's first code held 10 ns once), extracted layout | at most 0 | warnings | 0 | 0 | 0 | 0 |  | extracted |

Made by benches/datasheet_figures.py from the values of 599969e.
<!-- figures: end -->

demux_cell and demux_bits read "not measured" because the sign-off (version 1.6c) refuses to
judge them: the demux deck never uses {vdd}, and the locked rows cannot carry the reason that
the cell has no vdd supply (`signoff/pending`, tool:). The sign-off still runs the deck at every
corner for demux_soa, and `benches/demux_rows.py` read from those runs of 599969e 0 errors in 72
bits at tt, ss_hot, ss_cold and ff_cold (schematic).

The sampler of that run has two regeneration instances a side; the whole runs of 5222f11 and
e859cf6, with one, gave 10.24 mV for the sampler's offset and the figures recorded in the
design failures. The stretch scans run until the loop misses: 390 ppm (either sign) and 0.8 UIpp at 10 MHz missed
at every corner, so 360 ppm and 0.7 UIpp are margins.

## Figures outside the sign-off run

These figures come from benches and sweeps run by hand through `signoff sim` or a make target,
with the commit of each run named. None of them is judged in CI.

| figure | tt | ss_hot | ss_cold | ff_cold | source | run |
|---|---|---|---|---|---|---|
| IBIS C_comp at 8 GHz, pins in antiphase, boost code 4 | 197.98 fF | 205.96 fF | | 188.68 fF | schematic, estimated pad capacitance | `make ibis` on bb00650 |
| termination at the open pin | 49.81 ohm | 54.24 ohm | | 45.63 ohm | schematic | `make ibis` on bb00650 |
| pin current at -1 V, and at vcc + 1 V | -82.4, 36.4 mA | -83.7, 42.2 mA | | -84.4, 32.6 mA | schematic | `make ibis` on bb00650 |
| 4 GHz divider output swing (c4i, c4q) | 559, 576 mVppd | 521, 540 mVppd | 551, 572 mVppd | 562, 566 mVppd | schematic, extracted interpolator | bench `div2` on fd5eee8 |
| 4 GHz duty, quadrature | 49.85 to 50.16 %, 88.94 deg | 49.87 to 50.17 %, 88.69 deg | 49.87 to 50.16 %, 88.77 deg | 49.99 to 50.00 %, 88.87 deg | schematic, extracted interpolator | bench `div2` on fd5eee8 |
| 2 GHz clock ck2g swing, 20 to 80 % edges | 592 mVppd, 130 ps | 548 mVppd, 123 ps | 599 mVppd, 140 ps | 597 mVppd, 102 ps | schematic, extracted interpolator | bench `div2` on fd5eee8 |
| sampler offset, seeds 1 to 16, 3 sigma about the mean | 9.56 mV (limit 10) | | | | schematic | `make sampler-seeds` on 2c95a75 |
| PRBS31 payload on the model, locked, in RUN | 0 errors in 512,000,000 bits | | | | model and RTL | `make prbs31-long` on 5338481 |
| error ratio at the trained sampling point, estimate | 1e-110.9 | | | | model, assuming 1.0 ps rms RJ, 1.607 mV rms noise and a 10 mV offset | `make ber` on 5338481 |

The IBIS columns are typ, min and max as the file gives them (doc/model.md). The PRBS31 run
and the error ratio estimate are on the logic before its move register. The model adds no
noise, so a run on it with no error bounds only the model's own rate, and the error ratio is
an estimate from the assumed random jitter and noise. The crossed corners are recorded in
`doc/crossed_corners.md`.

## Plots

| plot | what it shows | source |
|---|---|---|
| `doc/channel.png` | channel loss, 15 dB at 8 GHz | bench part |
| `doc/eye_tt.png` | eye at the sampler input at tt | schematic lane |
| `doc/bathtub.png` | bathtub at tt and ss_hot | model estimate |
| `doc/training_tt.png` | state and data code during a PRBS7 bring-up at tt | model and RTL |
| `doc/pi_layout.png` | the drawn interpolator | layout |

## Views

| view | file |
|---|---|
| transistor netlists | `ip/*.sp` |
| interpolator layout | `layout/pi.py` (the GDS is built, not shipped) |
| logic | `rtl/*.sv` |
| IBIS-AMI model | `model/vicinal_rx.ibs` and `model/vicinal_rx.ami`, which `make -C model` places beside the model library it builds in `build/model/` |
