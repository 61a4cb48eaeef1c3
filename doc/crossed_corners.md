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

Each block's shortest bench was run once at each crossed corner, outside CI, with
`signoff sim CONFIG BENCH --corner CORNER` on a scratch configuration of kind models that holds
these corners, the `[[cell]]` entries of `signoff/lane.toml` and one `[[bench]]` a bench below.
It has no `[[spec]]` rows, so every figure was read from what `signoff sim` printed. A tt run
of each bench was added for comparison. Every figure is from the schematic with estimated
wire loads. The sampler is the working copy with 100 ohm master loads and five input and four
regenerative instances a side, and every sampler load in these runs is that version. A first
pass of the sampler and clock buffer benches at the four outer crossings, with 120 ohm master
loads, passed and failed at the same corners.

## Benches and limits

| block | bench | judged against |
|---|---|---|
| rx_term, ctle | `benches/rl.sp` | return loss at least 8 dB over the eight boost codes |
| clkbuf, pi | `benches/pi_op.py` | no thin-oxide probe above 1.32 V and every HBT Vce below 1.6 V over 108 operating points |
| sampler | `benches/sampler.sp` | the output flips on both ramps, with the nominal offset within 10 mV (no mismatch) |
| ctle | `benches/blocks/ctle_op.sp` | Vce below 1.6 V at the operating point and in transient, boost switch Vgs at most 1.32 V, tails above Vdsat |
| clkbuf | `benches/blocks/clkbuf_tran.sp` | at least 0.4 Vppd on ckd and cke into their real loads, Vce below 1.6 V |
| div2 | `benches/blocks/div2_start.sp` | 4 GHz out from each of the four latch states and from balance |
| dmx12 | `benches/blocks/dmx12_op.sp` | Vce below 1.6 V in both clock states |

The other block decks (`ctle_ac`, `div2_chain`, `div2_range`, `div2_tran`, `dmx12_tran` and
the `sampler_*` decks) are longer than these and were not run.

## Results

Vce figures are the largest of the bench. For `ctle_op` the oxide figure is the boost switch's
largest transient Vgs, and the tail figure is the smaller Vds less Vdsat of the two tails.

| block | bench | corner | key figures | result |
|---|---|---|---|---|
| rx_term, ctle | rl | tt | 12.12 dB | pass |
| rx_term, ctle | rl | ss_cold_hv | 11.66 dB | pass |
| rx_term, ctle | rl | ff_hot_lv | 12.50 dB | pass |
| rx_term, ctle | rl | ss_bcs | 12.56 dB | pass |
| rx_term, ctle | rl | ff_wcs | 11.58 dB | pass |
| rx_term, ctle | rl | sf | 12.12 dB | pass |
| rx_term, ctle | rl | fs | 12.11 dB | pass |
| clkbuf, pi | pi_op | tt | oxide 1.200 V, 0 breaches, Vce 1.232 V | pass |
| clkbuf, pi | pi_op | ss_cold_hv | oxide 1.260 V, 0 breaches, Vce 1.327 V | pass |
| clkbuf, pi | pi_op | ff_hot_lv | oxide 1.143 V, 0 breaches, Vce 1.125 V | pass |
| clkbuf, pi | pi_op | ss_bcs | oxide 1.236 V, 0 breaches, Vce 1.190 V | pass |
| clkbuf, pi | pi_op | ff_wcs | oxide 1.200 V, 0 breaches, Vce 1.276 V | pass |
| clkbuf, pi | pi_op | sf | oxide 1.201 V, 0 breaches, Vce 1.231 V | pass |
| clkbuf, pi | pi_op | fs | oxide 1.200 V, 0 breaches, Vce 1.233 V | pass |
| sampler | sampler | tt | offset 0.40 mV, hysteresis 2.68 mV | pass |
| sampler | sampler | ss_cold_hv | offset 0.40 mV, hysteresis 2.59 mV | pass |
| sampler | sampler | ff_hot_lv | no operating point | fail |
| sampler | sampler | ss_bcs | offset 0.40 mV, hysteresis 2.72 mV | pass |
| sampler | sampler | ff_wcs | offset 0.40 mV, hysteresis 3.35 mV | pass |
| sampler | sampler | sf | offset 0.40 mV, hysteresis 2.69 mV | pass |
| sampler | sampler | fs | offset 0.40 mV, hysteresis 2.68 mV | pass |
| ctle | ctle_op | tt | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | ss_cold_hv | Vce 1.291 V, switch Vgs 1.282 V, tail margin 1.00 V, 1.35 Vppd out | pass |
| ctle | ctle_op | ff_hot_lv | Vce 1.092 V, switch Vgs 1.168 V, tail margin 0.80 V, 1.04 Vppd out | pass |
| ctle | ctle_op | ss_bcs | Vce 1.168 V, switch Vgs 1.228 V, tail margin 0.91 V, 1.09 Vppd out | pass |
| ctle | ctle_op | ff_wcs | Vce 1.229 V, switch Vgs 1.223 V, tail margin 0.88 V, 1.30 Vppd out | pass |
| ctle | ctle_op | sf | Vce 1.199 V, switch Vgs 1.226 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| ctle | ctle_op | fs | Vce 1.199 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out | pass |
| clkbuf | clkbuf_tran | tt | no operating point | fail |
| clkbuf | clkbuf_tran | ss_cold_hv | ckd 0.609 Vppd, cke 0.611 Vppd, Vce 1.272 V, delay 12.5 ps | pass |
| clkbuf | clkbuf_tran | ff_hot_lv | ckd 0.552 Vppd, cke 0.554 Vppd, Vce 1.096 V, delay 10.5 ps | pass |
| clkbuf | clkbuf_tran | ss_bcs | no operating point | fail |
| clkbuf | clkbuf_tran | ff_wcs | no operating point | fail |
| clkbuf | clkbuf_tran | sf | ckd 0.581 Vppd, cke 0.584 Vppd, Vce 1.190 V, delay 11.4 ps | pass |
| clkbuf | clkbuf_tran | fs | ckd 0.586 Vppd, cke 0.588 Vppd, Vce 1.193 V, delay 11.3 ps | pass |
| div2 | div2_start | tt | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | ss_cold_hv | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | ff_hot_lv | 4 GHz from all five states, 89.65 to 90.38 deg | pass |
| div2 | div2_start | ss_bcs | 4 GHz from all five states, 89.68 to 90.35 deg | pass |
| div2 | div2_start | ff_wcs | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | sf | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| div2 | div2_start | fs | 4 GHz from all five states, 89.69 to 90.35 deg | pass |
| dmx12 | dmx12_op | tt | Vce 1.176 V, least tail 0.643 V, outputs latched | pass |
| dmx12 | dmx12_op | ss_cold_hv | Vce 1.249 V, least tail 0.630 V, outputs balanced | pass |
| dmx12 | dmx12_op | ff_hot_lv | Vce 1.094 V, least tail 0.676 V, outputs latched | pass |
| dmx12 | dmx12_op | ss_bcs | clock high: Vce 1.154 V, clock low: no operating point | fail |
| dmx12 | dmx12_op | ff_wcs | Vce 1.198 V, least tail 0.602 V, outputs balanced | pass |
| dmx12 | dmx12_op | sf | Vce 1.176 V, least tail 0.643 V, outputs latched | pass |
| dmx12 | dmx12_op | fs | Vce 1.176 V, least tail 0.641 V, outputs partly balanced | pass |

Every limit that a run reached was met, with the most margin lost at ss_cold_hv: the pi's
worst thin-oxide probe is vdd itself (1.26 V), the ctle boost switch reaches 1.282 V in
transient, and the largest HBT Vce is 1.327 V. This corner has the same vdd as ff_cold,
where the lane run counts five breaches from vdd inverters that ring to 1.321 to 1.325 V.
The static `pi_op` cannot see that ringing, and the lane was not run here, so the same
breaches must be expected at ss_cold_hv until the ringing is fixed.

## Failures

Five runs failed, four at crossed corners and the tt run of `clkbuf_tran`, all for want of an
operating point. In each log the VBIC model reports
"The temperature limiting function received NaN", every node then reads NaN, and gmin and
source stepping both fail. None of them reached a figure, so none is a measured breach.

| bench | corners | cause | proposed fix |
|---|---|---|---|
| sampler | ff_hot_lv | the master's regenerative pair of four single-finger instances a side | see below |
| clkbuf_tran | tt | the same regenerative pair in the four sampler loads | see below |
| clkbuf_tran | ss_bcs, ff_wcs | a second latch on one clock at its crossing (bisected at ss_bcs) | see below |
| dmx12_op | ss_bcs, clock low | the second operating point's first Newton pass, since skipping it cures the run | `.option noopiter` in the deck |

The sampler failure at ff_hot_lv goes with the four-a-side regenerative pair. The working
copy with `xqmrp2` to `xqmrp4` and `xqmrn2` to `xqmrn4` removed finds its operating point
(offset 0.41 mV), and so does the committed netlist (0.40 mV). Reverting the master loads
alone does not help. The same holds for `clkbuf_tran` at tt, where the deck runs with either
sampler of one regenerative instance a side (0.583 Vppd on ckd, 0.585 Vppd on cke). At tt,
`.nodeset` on the sampler states, `rshunt` and a larger `gmin` did not cure the deck, and
starting the clock source at a full level instead of at its crossing did (0.571 and 0.573
Vppd), although the bench then reads the input capacitance at a full level (15.6 fF against
26.8 fF). The fix belongs to the sampler's owner: either keep one regenerative instance a side
and take the offset from the input pair alone, or find an operating-point aid that holds at
tt, ss_bcs, ff_wcs and ff_hot_lv before the four-a-side pair is kept. The lane clocks eight
such samplers from clock buffers, so its own operating point is at the same risk.

At ss_bcs and ff_wcs, `clkbuf_tran` has a second cause. At ss_bcs it fails with the committed
sampler too, with the clock started at a full level, and with `noopiter`, alone or with
`rshunt` or with source stepping only. With the committed sampler at ss_bcs, the clock buffer
finds its operating point alone and with one sampler, but not with two samplers, nor with one
sampler and the divider, so the failure comes with a second latch on one clock and not with
one block. At ff_wcs `noopiter` fails, and a clock started at a full level converges with the
present sampler (0.586 Vppd on ckd, 0.589 Vppd on cke, largest Vce 1.215 V) but did not with
its 120 ohm master loads. These results swing on small changes to the deck, so they show a
fragile operating point rather than a fault in the clock buffer, whose figures at the four
corners where it ran sit well inside the limits. A transient with `uic` and no `.ic` gets past
the operating point, but the bias mirrors never start (0.11 mA of supply current). The
proposed fix, not tried here, is that transient with `.ic` on every bias, tail and latch node,
checked at all seven corners before its figures are used.

In `dmx12_op` at ss_bcs the clock-high operating point converged after gmin stepping and the
clock-low one failed. The same deck with `.option noopiter`, which `pi_op.py` already sets,
finds both (largest Vce 1.154 V in either state, least tail 0.678 V).

`dmx12_op` also lands on the balanced latch state at ss_cold_hv, ff_wcs and fs (and at ss_bcs
with `noopiter`) despite its `.nodeset`, so its outputs read 0 V there against 0.3 V at tt.
Its Vce figure then misses the latched side's collector at vcc. With 0.35 V of margin to
1.6 V this does not change a result, but the bench should fail a state whose output swing is
under 0.25 V rather than print it.

## Not run

| bench | reason |
|---|---|
| `lane`, `model` | never run from this configuration |
| sampler offset with mismatch | the locked row draws mismatch at tt only, so the crossed runs are nominal |
| the longer block decks listed under Benches and limits | only the shortest deck of each block was run |
| the interpolator's hand sweep of 128 codes (since replaced by bench `pi`) | not the shortest interpolator bench |

## Sampler used in these runs

These runs used the sampler with five data and four regeneration instances a side. That
sampler was reverted afterwards to four data instances and one regeneration device a side,
because the front end's DC transfer deck found no operating point with it at ss_cold (see the
sampler's offset in the design failures). The reverted sampler converged in the same
`clkbuf_tran` deck at tt in a cut-down run here, but the crossed-corner runs were not repeated
with it.
