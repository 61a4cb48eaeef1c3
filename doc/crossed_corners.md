# Crossed corners

The locked corners move process, passives, HBT, supply and temperature together: ss_hot and
ss_cold pair slow MOS with wcs passives and HBT at low supply, and ff_cold pairs fast MOS with
bcs passives and HBT at high supply. The specification only bounds each supply to 5 % and the
temperature to -40 to 105 C, so the crossings in the table below are just as legal. Slow
and cold at high supply raises every Vce and oxide voltage while the devices are slow. Fast
and hot at low supply leaves the least headroom in the tails. The MOS corner against the
passives and HBT corner pulls the thick-oxide tails and the thin-oxide switches one way and
the rppd loads, MIM capacitors and HBT the other. The mixed MOS corners are in the kit's
`cornerMOSlv.lib` and `cornerMOShv.lib` (`mos_sf`, `mos_fs`), and `cornerHBT.lib`,
`cornerRES.lib` and `cornerCAP.lib` have no such corners, so sf and fs run with typical
passives and HBT.

| corner | MOS | vdd | vcc | temperature | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | 2.625 V | -40 C | wcs |
| ff_hot_lv | ff | 1.14 V | 2.375 V | 105 C | bcs |
| ss_bcs | ss | 1.2 V | 2.5 V | 27 C | bcs |
| ff_wcs | ff | 1.2 V | 2.5 V | 27 C | wcs |
| sf | sf | 1.2 V | 2.5 V | 27 C | typical |
| fs | fs | 1.2 V | 2.5 V | 27 C | typical |

## Sweep

`make crossed` runs `benches/crossed_corners.py`, which writes the scratch configuration
`build/scratch/crossed.toml` from `signoff/lane.toml` and runs each bench below once at each
crossed corner and at tt, two runs at a time, with `signoff sim build/scratch/crossed.toml BENCH
--corner CORNER --out build/crossed/BENCH/CORNER -j 1`. The configuration is of kind models. It
holds the locked tt corner, the six corners above, the `[[cell]]` entries of `signoff/lane.toml`
and one `[[bench]]` a bench, and has no `[[spec]]` rows. The script then judges each run against
the limits below from what the run printed, writes the table of results to
`build/crossed/results.md`, and exits with an error if any run failed. A run that exits with an
error, loses its operating point, fails a measure or misses a figure is a failed run. The sweep
is not part of CI, and `--judge-only` judges the logs of an earlier sweep again.

Because the interpolator has its layout in `signoff/lane.toml`, `pi_op` simulates its extracted
netlist (capacitance only, with parallel fingers merged into multi-finger calls). Every other
bench runs on schematics with estimated wire loads. The sampler is the one in `ip/`, with four
data instances and two regeneration devices a side.

## Benches and limits

| block | bench | judged against |
|---|---|---|
| rx_term, ctle | `benches/rl.sp` | return loss at least 8 dB over the eight boost codes |
| clkbuf, pi | `benches/pi_op.py` | no thin-oxide probe above 1.32 V and every HBT Vce below 1.6 V over 108 operating points |
| sampler | `benches/sampler.sp` | the output flips on both ramps, with the nominal offset within 10 mV (no mismatch) |
| ctle | `benches/blocks/ctle_op.sp` | Vce below 1.6 V at the operating point and in transient, boost switch Vgs at most 1.32 V, tails above Vdsat |
| clkbuf | `benches/blocks/clkbuf_tran.sp` | at least 0.4 Vppd on ckd and cke into their real loads, Vce below 1.6 V |
| div2 | `benches/blocks/div2_start.sp` | 4 GHz within 1 % from each of the four latch states and from balance |
| dmx12 | `benches/blocks/dmx12_op.sp` | Vce below 1.6 V in both clock states |

`clkbuf_tran` has no DC operating point at ss_bcs, so its transient starts from `.ic` on every
tail, latch and follower node and on the temperature node of every conducting HBT, with the
values of its tt operating point, and its bias gates take `.nodeset` so that each corner finds
its own mirror voltage. The clock rests at its crossing for 20 ns while that start settles,
then runs for 2 ns, and the figures are read over the next nanosecond (22 to 23 ns), as they
were read from 2 to 3 ns after an operating point. `dmx12_op` sets `.option noopiter`.

The other block decks (`ctle_ac`, `div2_chain`, `div2_range`, `div2_tran`, `dmx12_tran` and
the `sampler_*` decks) are longer than these and were not run.

## Results

The results below are from `python3 benches/crossed_corners.py -j 2`, the command of `make
crossed`, on the working tree on 49217d0 with the two deck changes (`clkbuf_tran` started from
`.ic`, `dmx12_op` with `.option noopiter`). The 49 runs took 27.8 CPU minutes, of which
`clkbuf_tran` took 13.6 (about 2 CPU minutes a corner for its 23 ns, against 0.5 from an
operating point). Vce figures are the largest of the bench. For `ctle_op` the oxide figure is
the boost switch's largest transient Vgs, and the tail figure is the smaller Vds less Vdsat of
the two tails. A dmx12 output under 0.25 V of swing is called balanced.

| block | bench | netlist | corner | key figures | result |
|---|---|---|---|---|---|
| rx_term, ctle | rl | schematic | tt | 12.12 dB | pass |
| rx_term, ctle | rl | schematic | ss_cold_hv | 11.66 dB | pass |
| rx_term, ctle | rl | schematic | ff_hot_lv | 12.50 dB | pass |
| rx_term, ctle | rl | schematic | ss_bcs | 12.56 dB | pass |
| rx_term, ctle | rl | schematic | ff_wcs | 11.58 dB | pass |
| rx_term, ctle | rl | schematic | sf | 12.12 dB | pass |
| rx_term, ctle | rl | schematic | fs | 12.11 dB | pass |
| clkbuf, pi | pi_op | pi extracted | tt | oxide 1.200 V, 0 breaches, Vce 1.232 V | pass |
| clkbuf, pi | pi_op | pi extracted | ss_cold_hv | oxide 1.260 V, 0 breaches, Vce 1.327 V | pass |
| clkbuf, pi | pi_op | pi extracted | ff_hot_lv | oxide 1.140 V, 0 breaches, Vce 1.125 V | pass |
| clkbuf, pi | pi_op | pi extracted | ss_bcs | oxide 1.200 V, 0 breaches, Vce 1.190 V | pass |
| clkbuf, pi | pi_op | pi extracted | ff_wcs | oxide 1.200 V, 0 breaches, Vce 1.276 V | pass |
| clkbuf, pi | pi_op | pi extracted | sf | oxide 1.200 V, 0 breaches, Vce 1.231 V | pass |
| clkbuf, pi | pi_op | pi extracted | fs | oxide 1.200 V, 0 breaches, Vce 1.233 V | pass |
| sampler | sampler | schematic | tt | offset 0.41 mV, hysteresis 3.44 mV | pass |
| sampler | sampler | schematic | ss_cold_hv | offset 0.41 mV, hysteresis 2.62 mV | pass |
| sampler | sampler | schematic | ff_hot_lv | offset 0.40 mV, hysteresis 3.51 mV | pass |
| sampler | sampler | schematic | ss_bcs | offset 0.41 mV, hysteresis 3.48 mV | pass |
| sampler | sampler | schematic | ff_wcs | offset 0.22 mV, hysteresis 3.01 mV | pass |
| sampler | sampler | schematic | sf | offset 0.41 mV, hysteresis 3.45 mV | pass |
| sampler | sampler | schematic | fs | offset 0.22 mV, hysteresis 3.06 mV | pass |
| ctle | ctle_op | schematic | tt | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | schematic | ss_cold_hv | Vce 1.291 V, switch Vgs 1.282 V, tail margin 1.00 V, 1.35 Vppd out | pass |
| ctle | ctle_op | schematic | ff_hot_lv | Vce 1.091 V, switch Vgs 1.168 V, tail margin 0.80 V, 1.04 Vppd out | pass |
| ctle | ctle_op | schematic | ss_bcs | Vce 1.168 V, switch Vgs 1.228 V, tail margin 0.91 V, 1.09 Vppd out | pass |
| ctle | ctle_op | schematic | ff_wcs | Vce 1.229 V, switch Vgs 1.223 V, tail margin 0.88 V, 1.30 Vppd out | pass |
| ctle | ctle_op | schematic | sf | Vce 1.199 V, switch Vgs 1.226 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | schematic | fs | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| clkbuf | clkbuf_tran | schematic | tt | ckd 0.583 Vppd, cke 0.585 Vppd, Vce 1.191 V, delay 11.4 ps | pass |
| clkbuf | clkbuf_tran | schematic | ss_cold_hv | ckd 0.609 Vppd, cke 0.611 Vppd, Vce 1.272 V, delay 12.5 ps | pass |
| clkbuf | clkbuf_tran | schematic | ff_hot_lv | ckd 0.550 Vppd, cke 0.552 Vppd, Vce 1.095 V, delay 10.6 ps | pass |
| clkbuf | clkbuf_tran | schematic | ss_bcs | ckd 0.567 Vppd, cke 0.569 Vppd, Vce 1.165 V, delay 9.6 ps | pass |
| clkbuf | clkbuf_tran | schematic | ff_wcs | ckd 0.596 Vppd, cke 0.599 Vppd, Vce 1.220 V, delay 13.1 ps | pass |
| clkbuf | clkbuf_tran | schematic | sf | ckd 0.581 Vppd, cke 0.583 Vppd, Vce 1.190 V, delay 11.4 ps | pass |
| clkbuf | clkbuf_tran | schematic | fs | ckd 0.586 Vppd, cke 0.588 Vppd, Vce 1.193 V, delay 11.3 ps | pass |
| div2 | div2_start | schematic | tt | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | schematic | ss_cold_hv | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | schematic | ff_hot_lv | 4 GHz from all five states, 89.65 to 90.38 deg | pass |
| div2 | div2_start | schematic | ss_bcs | 4 GHz from all five states, 89.68 to 90.35 deg | pass |
| div2 | div2_start | schematic | ff_wcs | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | schematic | sf | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | schematic | fs | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| dmx12 | dmx12_op | schematic | tt | Vce 1.176 V, least tail 0.643 V, outputs latched | pass |
| dmx12 | dmx12_op | schematic | ss_cold_hv | Vce 1.249 V, least tail 0.630 V, outputs balanced | pass |
| dmx12 | dmx12_op | schematic | ff_hot_lv | Vce 1.094 V, least tail 0.676 V, outputs latched | pass |
| dmx12 | dmx12_op | schematic | ss_bcs | Vce 1.154 V, least tail 0.678 V, outputs partly balanced | pass |
| dmx12 | dmx12_op | schematic | ff_wcs | Vce 1.198 V, least tail 0.602 V, outputs balanced | pass |
| dmx12 | dmx12_op | schematic | sf | Vce 1.176 V, least tail 0.643 V, outputs latched | pass |
| dmx12 | dmx12_op | schematic | fs | Vce 1.176 V, least tail 0.641 V, outputs partly balanced | pass |

Every run met its limits, with the most margin lost at ss_cold_hv, where the ctle boost switch
reaches 1.282 V in transient and the largest HBT Vce in `pi_op` is 1.327 V. At the six corners
where `clkbuf_tran` had converged before, a run of the old deck on the same tree read ckd and
cke within 1.1 mV and delay within 0.01 ps of the rows above (ckd 0.608 and 0.551 Vppd at
ss_cold_hv and ff_hot_lv). At those corners `dmx12_op` prints the same Vce, tails, supply
current and input capacitance as without `noopiter`, except that at tt its clock-low outputs
latch the other way round (0.323 V against 0.324 V). The sampler rows differ from the sweep of 67dc70e because the sampler now has
two regeneration devices a side. The static `pi_op` cannot see ringing at a code change, and the
lane was not run at any crossed corner.

## Failures

No run of the sweep above failed. The two failures of the sweep of 67dc70e were fixed in the
decks.

| bench | corners | cause | fix |
|---|---|---|---|
| clkbuf_tran | ss_bcs | the operating point of clock buffers loaded by samplers with the clock at its crossing, lost with the bcs HBT card or with four samplers at ss MOS | transient from `.ic`, with no operating point of the whole deck |
| dmx12_op | ss_bcs, clock low | the first Newton pass of the clock-low operating point with the bcs HBT card, since `.option noopiter` or the typical card cures it | `.option noopiter` |

In the sweep of 67dc70e the four sign switches of the extracted interpolator read |Vgs| or
|Vgd| over 1.32 V in 54 states each at every corner (216 breaches, worst 1.584 to 1.634 V),
because an off switch had its gate at 0 V while its source or drain sat on an emitter of the
idle core pair near 1.6 V. Their off gates now rest at vlo, and they pass at every corner.

The interpolator of 327465c also failed `pi_op` at ff_hot_lv and ss_bcs, as follows. In the
sweep of bbef5de, with the core bases AC-coupled and biased from the buffers' common mode, no
probe at any crossed corner is over 1.32 V, and the largest is a CMOS rail (1.26 V at
ss_cold_hv). The level of the idle common node in that sweep was not read.

At ff_hot_lv and ss_bcs, 1632 more breaches came from the idle side at weights 0 and 32. When
every unit is steered to one side, the other common node (n_i or n_q) carries only its 12 uA
keeper, which flows from the core emitters through the two 50 kohm rhigh resistors. The node
therefore sits about 0.28 V below the emitters at the bcs resistor corner, against 0.39 V at tt
and 0.5 V at the wcs corner, and reaches 1.349 V at ss_bcs and 1.334 V at ff_hot_lv. Each of the
64 weight-unit steering switches and the two keepers then reads that node against a gate or
source at 0 V in 24 states (1584 breaches), to which the old sign switches added 48. At 27 C the resistor
corner alone decides it. A scratch corner of ss MOS with bcs HBT and capacitors and typical
resistors counts the 216 breaches of the sign switches only (n_i at 1.247 V), and tt with bcs
resistors counts 1848 (n_i at 1.323 V). At the locked ff_cold corner, which also has bcs
resistors, `pi_op` counts the 216 of the sign switches only, because the node sits 0.37 V under
the emitters at -40 C (n_i at 1.294 V, 26 mV inside the limit).

In `clkbuf_tran` at ss_bcs, gmin stepping, source stepping and the transient operating point
all fail. The clock buffer converges alone and with the divider, but not with any sampler on
either clock. One sampler with an ideal clock at the same crossing level (1.470 V a side)
converges at ss_bcs and at tt. With one sampler on the buffer, the deck converges at ss MOS
with typical or bcs resistors and the typical HBT card, and fails with the bcs HBT card at
ss or tt MOS. The whole deck fails at ss MOS with bcs resistors and capacitors even with the
typical HBT card, and with `.option noopiter`. The operating point is therefore fragile and not tied to one block. A
run with `.nodeset` on the clock and sampler nodes crashed ngspice (segmentation fault) and
gave no figure. The deck now starts its transient from `.ic` as described under Benches and
limits, and passes at all seven corners.

In `dmx12_op` at ss_bcs the clock-high operating point converges after gmin stepping and the
clock-low one fails, also when it is run first. The same deck with `.option noopiter`, which
`pi_op.py` already sets, finds both (largest Vce 1.154 V in either state, least tail 0.678 V),
and the clock-low point alone converges with the typical HBT card at ss MOS (1.176 V). The deck
now sets `noopiter`, and at ss_bcs it then lands on balanced outputs in three of its four
readings, with only q1 latched (0.298 V) while the clock is high.

`dmx12_op` also lands on the balanced latch state at ss_cold_hv, ff_wcs and fs despite its
`.nodeset`. Its Vce figure then misses the latched side's collector at vcc. With 0.35 V of
margin to 1.6 V this does not change a result, but the bench should fail a state whose output
swing is under 0.25 V rather than print it.

## Not run

| bench | reason |
|---|---|
| `lane`, `model` | never run from this configuration |
| `pi` | the interpolator's 128-code transient is not its shortest bench |
| sampler offset with mismatch | the locked row draws mismatch at tt only, so the crossed runs are nominal |
| the longer block decks listed under Benches and limits | only the shortest deck of each block was run |
| `pi_op` and the block decks at the locked corners | the locked corners are run by `signoff/lane.toml`, and the block decks are not in it |
