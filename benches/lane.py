#!/usr/bin/env python3
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from vicinal import (bits, budget, decks, energy, eye, modelbench, netlist, opguess, params, pda, pimismatch,
                     placement, prbs, probes, raw, slip, spice, wave)
from vicinal.characterise import characterise, settling_time
from vicinal.decks import CLOCK_PERIOD, CLOCK_START, TX_START, UI

COUNTED_BITS = 512
# transients that share the counted bits, run side by side as one-thread processes
LANE_PARTS = 2
CODES = tuple(range(0, 128, 4))
# the characterisation's step, noise and dc decks run at this boost, before the model chooses one
CHARACTERISED_BOOST = 5
# the sampler's offset is benched apart, so the model's 1e-12 figures take the specification's bound
SAMPLER_OFFSET = 10e-3
MODEL_CASES = ["train", "retrains", "ppm_sweep", "sj_sweep"]
# Corners whose lane operating point goes from a failed plain newton straight to source
# stepping. At ff_cold gmin stepping ran for over half an hour without converging and source
# stepping converged in under two minutes; at tt gmin stepping converged in under two minutes
# and source stepping had not after nine.
SOURCE_STEPPING = ("ff_cold",)
# corners at which the lane bench also makes the slip run beside the lane run, on the same
# characterisation and training
SLIP_CORNERS = ("tt",)

# slip run, in bits unless named otherwise
EDGE_STRETCH = 84
# the edge code jumps 32 codes across a quadrant at each stretch, and its lines now arrive
# through the logic's buffers about 70 ps after the flops' edges, so a 12-bit guard left the
# first word of the late stretch unsettled at tt
GUARD = 16
EDGE_EARLY = 16
EDGE_LATE = 48
ROTATION = 64
ROTATION_STEP = 4
# The logic moves the codes at most once a word cycle (8 ns). The run steps every 0.5 ns to keep
# the rotation short, which is still twice the 250 ps in which the data and edge clocks settle
# within 0.5 ps of their new phase after a step at tt.
STEP_SPACING = 0.5e-9
AFTER_BITS = 132
# a missing or extra edge moves an interval by half a 4 GHz period or more, a 4-code step by 4 ps
CLOCK_TOLERANCE = UI / 2
SLIP_CLOCKS = (("c4i", "xlane.c4i", 4 * UI), ("c4q", "xlane.c4q", 4 * UI), ("ck2g", "ck2g", 8 * UI),
               ("ck1g", "ck1g", 16 * UI))


def pre_roll(measured):
    """Bits sent ahead of the counted ones, and bits after them: the channel's memory at the CTLE
    input ahead, the pad-to-output latency behind, each with two bits to spare."""
    ahead = math.ceil(settling_time(measured["channel"]["step"], measured["channel"]["dt"]) / UI) + 2
    latency = measured["data_path_delay"] + measured["delays"]["sampler"] + measured["delays"]["dmx12"] + 4 * UI
    return ahead, math.ceil(latency / UI) + 2


def place(measured, boost):
    """Data code whose clock crossing plus aperture lands on the eye centre, and its error."""
    measured["data_path_delay"] = placement.data_path_delay(measured, boost)
    target = placement.target(TX_START + measured["data_path_delay"], measured["aperture"], CLOCK_START)
    code, error, _ = placement.choose_code(measured["clock"]["rise"], measured["clock"]["codes"], target)
    return code, error


def lane_deck(corner, sent, boosts, code, schedules=None, name="lane", extra_saves=()):
    edge_code = (code + 32) % 128
    ports = corner.ports("rx_lane")
    body = corner.channel + corner.lane + decks.supplies(corner, list(ports) + ["vnext", "vnextd"]) + decks.bench_clocks()
    body += ".option warn=1 maxwarns=20\n"
    if corner.name in SOURCE_STEPPING:
        body += ".option gminsteps=0\n"
    body += decks.transmitter(corner, sent)
    body += "xch tx_p tx_n pad_p pad_n 0 channel\n"
    body += decks.call("xlane", "rx_lane", ports)
    body += decks.bias([port for port in ports if port.startswith("ib_")])
    if schedules is None:
        body += decks.code_sources("d", code, corner.vdd) + decks.code_sources("e", edge_code, corner.vdd)
    else:
        body += (decks.code_schedule("d", schedules[0], corner.vdd) + decks.code_schedule("e", schedules[1], corner.vdd)
                 + decks.code_driver_cell())
        code, edge_code = schedules[0][0][1], schedules[1][0][1]
    body += decks.boost_sources(1, boosts[0], corner.vdd) + decks.boost_sources(2, boosts[1], corner.vdd)
    levels = {**decks.code_levels("d", code), **decks.code_levels("e", edge_code),
              **decks.boost_levels(1, boosts[0]), **decks.boost_levels(2, boosts[1])}

    # the cells behind the 4 Gb/s outputs and on ck2g and ck1g, as in silicon, on a supply of their
    # own: each as its clock input stage, because the whole second rank's latches took the
    # operating point from 37 s to about 250 s (Design failures, second demux rank on the lane's clocks)
    outputs = [f"d4g{index}" for index in range(4)] + [f"e4g{index}" for index in range(4)]
    body += decks.second_rank("r", clock_stages=True)
    body += opguess.nodesets(corner, body, levels, bias=corner.name not in SOURCE_STEPPING)

    devices = probes.thin_oxide_devices(corner.netlist + corner.lane, netlist.top_level(body))
    saves = ["v(xlane.smp_p)", "v(xlane.smp_n)", "v(xlane.ckd_p)", "v(xlane.ckd_n)", "i(vvcc)", "i(vvdd)"]
    if "vtt" in ports:
        saves.append("i(vvtt)")
    saves += [f"v({output}_{side})" for output in outputs[:4] + ["ck2g"] for side in "pn"]
    saves += [vector for vector in extra_saves if vector not in saves]
    stop = TX_START + len(sent) * UI
    text = ".control\nset num_threads=1\nset filetype=binary\n"
    text += "save " + " ".join(sorted(set(saves + [f"v({node})" for node in probes.nodes(devices)]))) + "\n"
    text += f"tran 1p {stop:.4e} 0 2p\n"
    text += probes.probe_lines(devices)
    text += f"write {name}.raw " + " ".join(saves) + "\n.endc\n"
    return body + text, devices


def lane_run(corner, sent, boosts, code, schedules=None, name="lane", extra_saves=()):
    body, devices = lane_deck(corner, sent, boosts, code, schedules, name, extra_saves)
    folder = corner.folder / name
    log = opguess.simulate(corner, "receiver lane, pads to the 4 Gb/s outputs", body, folder, name)
    return raw.read_raw(folder / f"{name}.raw"), log, devices


def decide_outputs(data, start, stop):
    """Bits of the four data outputs at every edge of the 2 GHz clock that the next stage uses.

    The next demux stage captures all four outputs on both edges of ck2g, so the bench decides
    them there too, and a word is whatever that stage would see.
    """
    time_axis = data["time"]
    clock = data["v(ck2g_p)"] - data["v(ck2g_n)"]
    instants = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                       wave.crossings(time_axis, clock, 0.0, -1)]))
    instants = instants[(instants > start) & (instants < stop)]
    if len(instants) < 2 or np.any(np.abs(np.diff(instants) - 4 * UI) > UI / 2):
        raise RuntimeError(f"the 2 GHz clock does not toggle every {4 * UI * 1e12:.0f} ps in the counted window")
    outputs = [data[f"v(d4g{index}_p)"] - data[f"v(d4g{index}_n)"] for index in range(4)]
    margin = min(np.min(np.abs(wave.sample(time_axis, values, instants))) for values in outputs)
    streams = [list(wave.decide(time_axis, values, instants)) for values in outputs]
    return streams, margin


def divider_start(data):
    """Time from which the 2 GHz clock toggles every 4 UI to the end of the run."""
    time_axis = np.real(data["time"])
    clock = np.real(data["v(ck2g_p)"] - data["v(ck2g_n)"])
    instants = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                       wave.crossings(time_axis, clock, 0.0, -1)]))
    if instants.size < 3:
        raise RuntimeError("the 2 GHz clock never toggles")
    wrong = np.nonzero(np.abs(np.diff(instants) - 4 * UI) > UI / 2)[0]
    return float(instants[0] if wrong.size == 0 else instants[wrong[-1] + 1])


def sampler_samples(data, sent, offset, start, stop):
    """Sampler input at the lane's own sampling instants, and their offset from the eye centre."""
    time_axis = data["time"]
    values = data["v(xlane.smp_p)"] - data["v(xlane.smp_n)"]
    clock = data["v(xlane.ckd_p)"] - data["v(xlane.ckd_n)"]
    instants = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                       wave.crossings(time_axis, clock, 0.0, -1)])) + offset
    instants = instants[(instants > start) & (instants < stop - UI)]
    sampled = placement.circular_mean((instants - TX_START) % UI, UI)
    first = int((start - TX_START) / UI) + 1
    centre, _ = placement.eye_centre(time_axis, values, sent, TX_START + first * UI, int((stop - start) / UI) - 4)
    return wave.sample(time_axis, values, instants), (sampled - centre + UI / 2) % UI - UI / 2, instants


def report(name, value, scale=1.0, digits=2):
    print(f"{name} = {value * scale:.{digits}f}")


def characterisation_figures(measured):
    report("pad_delay_ps", measured["pad_delay"], 1e12)
    report("data_path_delay_ps", measured["data_path_delay"], 1e12)
    report("aperture_offset_ps", measured["aperture"], 1e12)
    report("noise_rms_mv", measured["noise_rms"], 1e3, 3)
    for cell, delay in measured["delays"].items():
        report(f"{cell}_ps" if cell.endswith("latency") else f"{cell}_delay_ps", delay, 1e12)
    for cell, power in measured["power"].items():
        report(f"{cell}_power_mw", power, 1e3, 3)
    report("channel_settling_ps", settling_time(measured["channel"]["step"], measured["channel"]["dt"]), 1e12, 0)


def pattern(measured):
    ahead, behind = pre_roll(measured)
    return ahead, behind, prbs.prbs7(ahead + COUNTED_BITS + behind)


def counted_window(sent):
    stop = TX_START + len(sent) * UI
    return stop - (COUNTED_BITS + 1) * UI, stop


def part_patterns(measured, parts=LANE_PARTS):
    """Bits of each lane transient: its share of the counted bits with the pre-roll ahead and the
    latency behind, cut from one PRBS7 stream, so the parts count the bits that one run would."""
    ahead, behind = pre_roll(measured)
    share = COUNTED_BITS // parts
    stream = prbs.prbs7(ahead + COUNTED_BITS + behind)
    return ahead, behind, [stream[index * share:index * share + ahead + share + behind] for index in range(parts)]


def lane_part(corner, measured, model, code, sent, counted_bits, name):
    """One lane transient: errors, eye samples, oxide breaches and power over its counted bits."""
    data, log, devices = lane_run(corner, sent, (model["boost1"], model["boost2"]), code, name=name)
    for vector in list(data):
        data[vector] = np.real(data[vector])
    stop = data["time"][-1]
    start = stop - (counted_bits + 1) * UI
    clock_start = divider_start(data)
    if clock_start > start:
        raise RuntimeError(f"{name}: the dividers settle at {clock_start * 1e9:.2f} ns, inside the counted window")

    streams, margin = decide_outputs(data, start, stop)
    errors, counted, _ = bits.compare(bits.interleave(streams), sent[:127])
    samples, offset, instants = sampler_samples(data, sent, measured["aperture"], start, stop)
    model_time, model_wave = modelbench.waveform(model["path"], model["boost1"], model["boost2"], sent, stop)
    return {"clock_start": clock_start, "margin": margin, "errors": errors, "counted": counted,
            "samples": samples, "model_samples": wave.sample(model_time, model_wave, instants), "offset": offset,
            "breaches": probes.breaches(log, spice.measures(log), devices), "devices": len(devices),
            "power": energy.receiver_power(data, corner.vcc, corner.vdd, (start, stop))}


def lane_figures(corner, measured, model, code):
    """The counted bits in LANE_PARTS transients side by side; their bits and errors add, and the
    eye, the margins and the oxide breaches are taken over all of them."""
    ahead, behind, patterns = part_patterns(measured)
    share = COUNTED_BITS // len(patterns)
    with ThreadPoolExecutor(max_workers=len(patterns)) as pool:
        runs = [pool.submit(lane_part, corner, measured, model, code, sent, share, f"lane{index + 1}")
                for index, sent in enumerate(patterns)]
    parts = [run.result() for run in runs]

    period = patterns[0][:127]
    height = eye.pooled_height([part["samples"] for part in parts], period)
    model_height = eye.pooled_height([part["model_samples"] for part in parts], period)
    offset = max((part["offset"] for part in parts), key=abs)
    power = float(np.mean([part["power"] for part in parts]))

    print(f"lane_parts = {len(parts)}")
    print(f"pre_roll_bits = {ahead + behind}")
    report("divider_start_ns", max(part["clock_start"] for part in parts), 1e9)
    report("output_margin_mv", min(part["margin"] for part in parts), 1e3)
    print(f"thin_oxide_devices_probed = {parts[0]['devices']}")
    print(f"bit_errors = {sum(part['errors'] for part in parts)}")
    print(f"bits_counted = {sum(part['counted'] for part in parts)}")
    report("eye_height_mv", height, 1e3)
    report("eye_height_model_mv", model_height, 1e3)
    report("eye_height_error_pct", abs(model_height - height) / height, 100)
    report("sampling_offset_ps", offset, 1e12)
    print(f"soa_warnings = {len(set().union(*(part['breaches'] for part in parts)))}")
    report("receiver_power_mw", power, 1e3)
    if corner.name == "tt":
        report("receiver_energy_pj_per_bit", energy.energy_per_bit(power), 1e12)
        # the full figure waits for every counted cell, because a partial sum would read as met
        try:
            total = energy.total_power(power, measured["power"])
        except KeyError as error:
            print(f"energy_pj_per_bit not printed: {error.args[0]}", file=sys.stderr)
        else:
            report("energy_pj_per_bit", energy.energy_per_bit(total), 1e12)


def slip_schedules(code, begin):
    """Data and edge code steps of the slip run and the times at which its parts begin.

    The edge code sits at data + 32 through the pre-roll, early and then late for a stretch
    each, back at + 32 for one step spacing, and then both codes turn together by ROTATION.
    """
    times = {"early": begin, "late": begin + EDGE_STRETCH * UI}
    times["centred"] = times["late"] + EDGE_STRETCH * UI
    times["rotation"] = times["centred"] + STEP_SPACING
    steps = ROTATION // ROTATION_STEP
    times["settled"] = times["rotation"] + steps * STEP_SPACING
    data = [(0.0, code)]
    edge = [(0.0, (code + 32) % 128), (times["early"], (code + EDGE_EARLY) % 128),
            (times["late"], (code + EDGE_LATE) % 128), (times["centred"], (code + 32) % 128)]
    for step in range(steps):
        moved = code + (step + 1) * ROTATION_STEP
        data.append((times["rotation"] + step * STEP_SPACING, moved % 128))
        edge.append((times["rotation"] + step * STEP_SPACING, (moved + 32) % 128))
    return data, edge, times


def differential(data, node):
    return data[f"v({node}_p)"] - data[f"v({node}_n)"]


def slip_figures(corner, measured, model, code, out=print):
    """Edge outputs at early and late edge codes, then a one-bit word slip by turning both interpolators."""
    ahead, _ = pre_roll(measured)
    direction = slip.code_direction(measured["clock"]["rise"], CLOCK_PERIOD)
    data_codes, edge_codes, times = slip_schedules(code, TX_START + ahead * UI)
    sent = prbs.prbs7(math.ceil((times["settled"] + AFTER_BITS * UI - TX_START) / UI))
    saves = [f"v({node}_{side})" for node in [f"e4g{index}" for index in range(4)] + ["ck1g", "xlane.c4i", "xlane.c4q",
                                                                                         "xlane.cke"] for side in "pn"]
    data, log, devices = lane_run(corner, sent, (model["boost1"], model["boost2"]), code, (data_codes, edge_codes),
                                  "slip", saves)
    out(f"pre_roll_bits = {ahead}")
    out(f"slip_run_bits = {len(sent)}")
    out(f"code_direction = {direction}")
    out(f"rotation_step_spacing_ns = {STEP_SPACING * 1e9:.2f}")
    slip_report(data, log, devices, times, sent[:127], direction, out)


def slip_report(data, log, devices, times, period, direction, out=print):
    """Figures of one slip run from its record and log."""
    data = {name: np.real(values) for name, values in data.items()}
    time_axis = data["time"]
    stop = time_axis[-1]
    first = times["early"] + GUARD * UI
    clock_start = divider_start(data)
    if clock_start > first:
        raise RuntimeError(f"the dividers settle at {clock_start * 1e9:.2f} ns, after the first counted word")

    # one word at every edge of ck2g from the first counted one, numbered from 0
    instants = slip.decision_instants(time_axis, differential(data, "ck2g"), first, stop)
    outputs = slip.port_streams(time_axis, [differential(data, f"d4g{index}") for index in range(4)], instants)
    edges = slip.port_streams(time_axis, [differential(data, f"e4g{index}") for index in range(4)], instants)
    before = slip.window(instants, first, times["rotation"])
    after = slip.window(instants, times["settled"], stop)
    shift, offset, (errors_before, counted_before), (errors_after, counted_after) = slip.slip(outputs, before, after,
                                                                                             period)
    expected = direction * ROTATION // slip.CODES_PER_BIT

    stretches = [(times["early"] + GUARD * UI, times["late"], EDGE_EARLY),
                 (times["late"] + GUARD * UI, times["centred"], EDGE_LATE)]
    halves = dict(zip(("early", "late"), slip.edge_errors(edges, instants, stretches, period, offset, direction)))
    for half, (_, counted) in halves.items():
        if counted < 64:
            raise RuntimeError(f"only {counted} edge bits counted at the {half} setting")

    glitches = {name: slip.clock_glitches(time_axis, differential(data, node), clock_period, first, stop,
                                          CLOCK_TOLERANCE)
                for name, node, clock_period in SLIP_CLOCKS}
    soa = probes.soa_count(log, spice.measures(log), devices)

    out(f"divider_start_ns = {clock_start * 1e9:.2f}")
    out(f"thin_oxide_devices_probed = {len(devices)}")
    for half, (errors, counted) in halves.items():
        out(f"edge_{half}_bit_errors = {errors}")
        out(f"edge_{half}_bits_counted = {counted}")
    out(f"edge_bit_errors = {sum(errors for errors, _ in halves.values())}")
    out(f"edge_bits_counted = {sum(counted for _, counted in halves.values())}")
    out(f"data_bit_errors_before_slip = {errors_before}")
    out(f"data_bits_counted_before_slip = {counted_before}")
    out(f"data_bit_errors_after_slip = {errors_after}")
    out(f"data_bits_counted_after_slip = {counted_after}")
    out(f"slip_bits_expected = {expected}")
    out(f"slip_bits = {shift}")
    out(f"slip_errors = {errors_before + errors_after + int(shift != expected)}")
    out(f"slip_bits_counted = {counted_before + counted_after}")
    for name, wrong in glitches.items():
        out(f"clock_glitches_{name} = {wrong}")
    out(f"clock_glitches = {sum(glitches.values())}")
    out(f"soa_warnings = {soa}")


def slip_name(line):
    """A slip figure's line under the name that the lane bench prints it with."""
    name, value = line.split(" = ", 1)
    return f"{name if name.startswith('slip_') else 'slip_' + name} = {value}"


def lane_and_slip(corner, measured, model):
    """The lane run and the slip run side by side on one characterisation and training, the slip's
    figures printed after the lane's with slip_ in front of their names."""
    lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        slip_run = pool.submit(slip_figures, corner, measured, model, model["code"], lines.append)
        lane_figures(corner, measured, model, model["code"])
        slip_run.result()
    for line in lines:
        print(slip_name(line))


def choose_boost(measured):
    """Boost pair from the peak-distortion analysis of the fitted CTLE stages, with its sweep."""
    fits = params.ctle_fits(measured)
    table, (boost1, boost2) = pda.boost_sweep(measured["channel"], fits[1], fits[2])
    for row in table:
        if row.boost1 == row.boost2:
            report(f"boost_sweep_{row.boost1}_opening", row.opening, 1, 4)
            report(f"boost_sweep_{row.boost1}_eye_mv", row.height, 1e3)
    print(f"boost1 = {boost1}")
    print(f"boost2 = {boost2}")
    print(f"boost_below_top = {int(boost1 < 7 and boost2 < 7)}")
    return fits, boost1, boost2


def model_step(corner, measured, cases):
    """The corner's model parameters, and the logic trained on them."""
    fits, boost1, boost2 = choose_boost(measured)
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.txt"
    params.write(measured, boost1, boost2, path, sampler_offset=SAMPLER_OFFSET)
    figures, outcomes = modelbench.run_logic(path, cases, folder)
    for case, passed in outcomes.items():
        print(f"logic_case_{case}_pass = {int(passed)}")
    if not outcomes.get("train"):
        raise RuntimeError("the logic did not reach RUN on this corner's model, so there are no codes to use")
    code = int(figures["train_data_code"])
    print(f"trained_data_code = {code}")
    print(f"trained_edge_code = {int(figures['train_edge_code'])}")
    return {"path": path, "values": params.read(path), "fits": fits, "boost1": boost1, "boost2": boost2,
            "code": code, "figures": figures, "outcomes": outcomes}


def model_figures(measured, model, mismatch):
    """Eye, jitter budget, latency and tracking from the model and the logic."""
    values, figures = model["values"], model["figures"]
    _, _, sent = pattern(measured)
    start, stop = counted_window(sent)
    time_axis, values_wave = modelbench.waveform(model["path"], model["boost1"], model["boost2"], sent, stop)
    instants = modelbench.data_instants(values, model["code"], start, stop - UI)
    report("eye_height_mv", modelbench.eye_height_at(time_axis, values_wave, instants, sent[:127]), 1e3)

    pulse = pda.sampler_pulse(measured["channel"], model["fits"][1][model["boost1"]], model["fits"][2][model["boost2"]])
    slew = modelbench.crossing_slew(time_axis[time_axis > start], values_wave[time_axis > start])
    terms = modelbench.jitter_terms(values, pulse, figures["train_dither_codes"], slew, mismatch)
    print(f"pi_inl_mismatch_data_seed = {mismatch.data_seed}")
    print(f"pi_inl_mismatch_edge_seed = {mismatch.edge_seed}")
    budget_figures(budget.jitter_budget(terms))

    for name in ("latency_ns", "latency_spread_ui", "retrains", "ppm_tracked", "sj_tolerance_uipp"):
        if name not in figures:
            raise RuntimeError(f"the logic bench printed no {name}")
    report("latency_ns", figures["latency_ns"], 1, 3)
    report("latency_spread_ui", figures["latency_spread_ui"], 1, 4)
    print(f"retrains = {int(figures['retrains'])}")
    print(f"latency_planned_terms = {len(values['planned'])}")
    for name in values["planned"]:
        print(f"latency_planned_{name} = 1")
    report("ppm_tracked", figures["ppm_tracked"], 1, 0)
    report("sj_tolerance_uipp", figures["sj_tolerance_uipp"], 1, 3)
    stretch_scan_ends(figures)


def budget_figures(result):
    for term in result.terms:
        report(f"jitter_{term.name}_ps", term.ps)
    report("jitter_dj_ps", result.dj_ps)
    report("jitter_rj_ps", result.rj_ps)
    report("jitter_tj_ps", result.tj_ps)
    report("eye_width_ui", result.eye_width_ui, 1, 4)


def folded_width(measured, mismatch):
    """The eye width's upper bound for a data clock that does not turn once over the codes, from
    its measured clock table alone: the clock's steps, INL and duty error, with no residual ISI,
    dither or noise, because no loop can be trained on it."""
    clock = measured["clock"]
    values = {"clock_period": CLOCK_PERIOD,
              "clock_rise": params.clock_phases(clock["codes"], clock["rise"]),
              "clock_fall": params.clock_phases(clock["codes"], clock["fall"])}
    budget_figures(budget.jitter_budget(modelbench.folded_terms(values, mismatch)))
    print("eye_width_upper_bound = 1")


def stretch_scan_ends(figures, out=print):
    """The first value each stretch scan missed, or, where the scan passed to its top, that the
    figure is a lower bound and not a margin."""
    for name, missed, digits in (("ppm_tracked", "ppm_first_missed", 0), ("sj_tolerance_uipp", "sj_first_missed_uipp", 3)):
        if missed in figures:
            if not figures[missed] > figures[name]:
                raise RuntimeError(f"the logic bench missed {missed} = {figures[missed]} at or below {name} = {figures[name]}")
            out(f"{missed} = {figures[missed]:.{digits}f}")
            out(f"{name}_bound = 0")
        else:
            out(f"{name}_bound = 1")


def main():
    parser = argparse.ArgumentParser(description="block characterisation and the transistor lane")
    parser.add_argument("--bench", choices=("lane", "model", "slip"), default="lane")
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="characterisation decks run at once")
    args = parser.parse_args()
    started = time.time()
    corner = decks.Corner.from_signoff()
    # the budget's mismatch pair is read before the characterisation, so a stale file fails at once
    mismatch = pimismatch.load() if args.bench == "model" else None
    if args.bench == "slip" and corner.name != "tt":
        raise RuntimeError(f"the slip bench runs at tt only, not at {corner.name}")

    # the cells outside the transistor lane give the model its latency terms, and the lane its energy at tt
    cell_benches = args.bench == "model" or (args.bench == "lane" and corner.name == "tt")
    # the model bench measures the data clock first, and stops there when it does not turn once
    measured = characterise(corner, CHARACTERISED_BOOST, CODES, args.workers, cell_benches,
                            clock_first=args.bench == "model")
    turns = measured["clock_turns"]
    print(f"data_clock_turns = {turns}")
    if turns != 1:
        if args.bench != "model":
            raise RuntimeError(f"the data clock turns {turns} times over the codes, so no loop can be trained on it")
        folded_width(measured, mismatch)
        report("run_minutes", (time.time() - started) / 60)
        return 0

    placed, placement_error = place(measured, CHARACTERISED_BOOST)
    print(f"extracted_fingers_merged = {corner.merged_fingers}")
    print(f"placed_data_code = {placed}")
    report("placement_error_ps", placement_error, 1e12)
    characterisation_figures(measured)
    report("characterisation_minutes", (time.time() - started) / 60)

    model = model_step(corner, measured, MODEL_CASES if args.bench == "model" else ["train"])
    if args.bench == "model":
        model_figures(measured, model, mismatch)
    elif args.bench == "slip":
        slip_figures(corner, measured, model, model["code"])
    elif corner.name in SLIP_CORNERS:
        lane_and_slip(corner, measured, model)
    else:
        lane_figures(corner, measured, model, model["code"])
    report("run_minutes", (time.time() - started) / 60)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
