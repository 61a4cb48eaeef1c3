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
data instances and one regeneration device a side.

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

The other block decks (`ctle_ac`, `div2_chain`, `div2_range`, `div2_tran`, `dmx12_tran` and
the `sampler_*` decks) are longer than these and were not run.

## Results

The results below are from `make crossed` at commit 67dc70e, whose design files are those of
4946984, except the `pi_op` rows, which are from `python3 benches/crossed_corners.py --bench pi_op
-j 3` on bbef5de (the interpolator with AC-coupled core bases and its codes' larger inverters,
5.6 CPU minutes). The 49 runs took 19.9 CPU minutes, and the target exits with an error because runs
failed. A first sweep at 44ac0ca gave the same table. Vce figures
are the largest of the bench. For `ctle_op` the oxide figure is the boost switch's largest
transient Vgs, and the tail figure is the smaller Vds less Vdsat of the two tails. A dmx12
output under 0.25 V of swing is called balanced.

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
| sampler | sampler | schematic | tt | offset 0.41 mV, hysteresis 4.29 mV | pass |
| sampler | sampler | schematic | ss_cold_hv | offset 0.58 mV, hysteresis 3.78 mV | pass |
| sampler | sampler | schematic | ff_hot_lv | offset 0.40 mV, hysteresis 5.14 mV | pass |
| sampler | sampler | schematic | ss_bcs | offset 0.41 mV, hysteresis 4.32 mV | pass |
| sampler | sampler | schematic | ff_wcs | offset 0.40 mV, hysteresis 4.23 mV | pass |
| sampler | sampler | schematic | sf | offset 0.41 mV, hysteresis 4.30 mV | pass |
| sampler | sampler | schematic | fs | offset 0.41 mV, hysteresis 4.29 mV | pass |
| ctle | ctle_op | schematic | tt | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | schematic | ss_cold_hv | Vce 1.291 V, switch Vgs 1.282 V, tail margin 1.00 V, 1.35 Vppd out | pass |
| ctle | ctle_op | schematic | ff_hot_lv | Vce 1.091 V, switch Vgs 1.168 V, tail margin 0.80 V, 1.04 Vppd out | pass |
| ctle | ctle_op | schematic | ss_bcs | Vce 1.168 V, switch Vgs 1.228 V, tail margin 0.91 V, 1.09 Vppd out | pass |
| ctle | ctle_op | schematic | ff_wcs | Vce 1.229 V, switch Vgs 1.223 V, tail margin 0.88 V, 1.30 Vppd out | pass |
| ctle | ctle_op | schematic | sf | Vce 1.199 V, switch Vgs 1.226 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | schematic | fs | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| clkbuf | clkbuf_tran | schematic | tt | ckd 0.583 Vppd, cke 0.585 Vppd, Vce 1.191 V, delay 11.4 ps | pass |
| clkbuf | clkbuf_tran | schematic | ss_cold_hv | ckd 0.607 Vppd, cke 0.610 Vppd, Vce 1.271 V, delay 12.5 ps | pass |
| clkbuf | clkbuf_tran | schematic | ff_hot_lv | ckd 0.551 Vppd, cke 0.553 Vppd, Vce 1.096 V, delay 10.6 ps | pass |
| clkbuf | clkbuf_tran | schematic | ss_bcs | no operating point | fail |
| clkbuf | clkbuf_tran | schematic | ff_wcs | ckd 0.596 Vppd, cke 0.599 Vppd, Vce 1.220 V, delay 13.1 ps | pass |
| clkbuf | clkbuf_tran | schematic | sf | ckd 0.580 Vppd, cke 0.583 Vppd, Vce 1.190 V, delay 11.4 ps | pass |
| clkbuf | clkbuf_tran | schematic | fs | ckd 0.585 Vppd, cke 0.587 Vppd, Vce 1.192 V, delay 11.4 ps | pass |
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
| dmx12 | dmx12_op | schematic | ss_bcs | clock high: Vce 1.154 V, clock low: no operating point | fail |
| dmx12 | dmx12_op | schematic | ff_wcs | Vce 1.198 V, least tail 0.602 V, outputs balanced | pass |
| dmx12 | dmx12_op | schematic | sf | Vce 1.176 V, least tail 0.643 V, outputs latched | pass |
| dmx12 | dmx12_op | schematic | fs | Vce 1.176 V, least tail 0.641 V, outputs partly balanced | pass |

Of the 49 runs, 47 met their limits. `clkbuf_tran` and `dmx12_op` find no operating point at
ss_bcs. Before the sign switches rested at vlo, every
run of `pi_op` failed (216 breaches at each corner from the sign switches). Every limit that the other runs reached was met,
with the most margin lost at ss_cold_hv, where the ctle boost switch reaches 1.282 V in
transient and the largest HBT Vce in `pi_op` is 1.327 V. The sampler now converges at every
corner, and `clkbuf_tran` at tt and ff_wcs. The static `pi_op` cannot see ringing at a code
change, and the lane was not run at any crossed corner.

## Failures

| bench | corners | cause |
|---|---|---|
| clkbuf_tran | ss_bcs | the operating point of clock buffers loaded by samplers with the clock at its crossing, lost with the bcs HBT card or with four samplers at ss MOS |
| dmx12_op | ss_bcs, clock low | the first Newton pass of the clock-low operating point with the bcs HBT card, since `.option noopiter` or the typical card cures it |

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
gave no figure. The proposed fix, not tried here, is a transient with `.ic` on every bias, tail
and latch node, checked at all seven corners before its figures are used.

In `dmx12_op` at ss_bcs the clock-high operating point converges after gmin stepping and the
clock-low one fails, also when it is run first. The same deck with `.option noopiter`, which
`pi_op.py` already sets, finds both (largest Vce 1.154 V in either state, least tail 0.678 V),
and the clock-low point alone converges with the typical HBT card at ss MOS (1.176 V). Note that
`noopiter` then lands on balanced outputs in both states.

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
