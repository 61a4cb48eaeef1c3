#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from vicinal import budget, eye, modelbench, params, pda, pimismatch, prbs, sweeps, wave
from vicinal.characterise import settling_time
from vicinal.fit import StageFit

COUNTED_BITS = 1016
# bits sent after the counted ones, far more than the data path delay
BEHIND_BITS = 64


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def stage(values, number, code):
    gain, zero, pole1, pole2, delay = values[f"ctle{number}_code{code}"]
    return StageFit(gain, zero, pole1, pole2, delay, 0.0, 0.0)


def trained_code(path, folder):
    """Data code and dither of the logic trained on the model with the bench's own transmitter timing."""
    figures, outcomes = modelbench.run_logic(path, ["train"], folder)
    if not outcomes.get("train"):
        raise RuntimeError("the logic did not reach RUN on the model, so there is no trained sampling point")
    return int(figures["train_data_code"]), float(figures["train_dither_codes"])


def clock_instants(values, code, start, stop, edge):
    """Sampling instants of one data-clock edge (clock_rise or clock_fall) in [start, stop)."""
    period = values["clock_period"]
    first = math.floor((start - values["clock_start"]) / period) - 1
    last = math.ceil((stop - values["clock_start"]) / period) + 1
    instants = (np.arange(first, last + 1) * period + values["clock_start"] + values[edge][code]
                + values["aperture"])
    return instants[(instants >= start) & (instants < stop)]


def main():
    parser = argparse.ArgumentParser(description="bit error ratio estimate from the model at the trained code")
    parser.add_argument("params", help="model parameter file of one corner")
    parser.add_argument("folder", help="run folder")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = params.read(args.params)
    mismatch = pimismatch.load()
    ui = values["ui"]
    ui_ps = ui * 1e12

    code, dither = trained_code(Path(args.params).resolve(), folder)
    print(f"corner = {values['corner']}")
    print(f"trained_data_code = {code}")
    report("train_dither_codes", dither, 0)

    # prbs7 through the model, counted after the channel has settled
    ahead = math.ceil(settling_time(values["channel_step"], values["channel_dt"]) / ui) + 2
    sent = prbs.prbs7(ahead + COUNTED_BITS + BEHIND_BITS)
    stop = values["tx_start"] + (ahead + COUNTED_BITS) * ui
    start = stop - COUNTED_BITS * ui
    time_axis, signal = modelbench.waveform(args.params, values["boost1"], values["boost2"], sent,
                                            values["tx_start"] + len(sent) * ui)
    print(f"counted_bits = {COUNTED_BITS}")

    # jitter budget as the model bench makes it
    channel = {"step": values["channel_step"], "dt": values["channel_dt"]}
    pulse = pda.sampler_pulse(channel, stage(values, 1, values["boost1"]), stage(values, 2, values["boost2"]))
    inside = (time_axis > start) & (time_axis < stop)
    slew = modelbench.crossing_slew(time_axis[inside], signal[inside])
    terms = modelbench.jitter_terms(values, pulse, dither, slew, mismatch)
    result = budget.jitter_budget(terms)
    for term in result.terms:
        report(f"jitter_{term.name}_ps", term.ps)
    report("jitter_dj_ps", result.dj_ps)
    report("jitter_rj_ps", result.rj_ps)
    report("eye_width_ui", result.eye_width_ui, 4)
    print(f"pi_inl_mismatch_data_seed = {mismatch.data_seed}")
    print(f"pi_inl_mismatch_edge_seed = {mismatch.edge_seed}")
    report("assumed_random_jitter_ps", modelbench.RANDOM_JITTER_PS)
    report("assumed_noise_rms_mv", values["noise_rms"] * 1e3)
    report("slew_v_per_ns", slew * 1e-9)
    report("assumed_sampler_offset_mv", values["sampler_offset"] * 1e3)

    # trained instants against the data crossings
    crossings = np.concatenate([wave.crossings(time_axis[inside], signal[inside], 0.0, +1),
                                wave.crossings(time_axis[inside], signal[inside], 0.0, -1)])
    placement = sweeps.edge_placement(crossings * 1e12, ui_ps)
    report("crossing_span_ps", placement.span)
    offsets, instants = {}, {}
    for edge in ("clock_rise", "clock_fall"):
        instants[edge] = clock_instants(values, code, start, stop - ui, edge)
        found = sweeps.offsets_from_edge(instants[edge] * 1e12, placement.centre, ui_ps)
        if np.ptp(found) > 0.01:
            raise RuntimeError(f"the {edge} instants drift by {np.ptp(found):.3f} ps across the window")
        offsets[edge] = float(found.mean())
        report(f"{edge}_after_edge_ui", offsets[edge] / ui_ps, 4)

    # bathtub of the budget at the trained instants and at the centre
    bathtub = {edge: float(sweeps.bathtub_log10(result.dj_ps, result.rj_ps, [offset], ui_ps)[0])
               for edge, offset in offsets.items()}
    edge, rate = sweeps.worst(bathtub)
    print(f"bathtub_worse_edge = {edge}")
    report("ber_log10_bathtub_trained", rate, 1)
    report("ber_log10_bathtub_centre", float(sweeps.bathtub_log10(result.dj_ps, result.rj_ps, [ui_ps / 2], ui_ps)[0]), 1)
    report("rj_at_1e12_trained_ps", sweeps.rj_for_rate(result.dj_ps, offsets[edge], ui_ps))
    report("rj_at_1e12_centre_ps", sweeps.rj_for_rate(result.dj_ps, ui_ps / 2, ui_ps))

    # statistical eye in volts at the trained instants and at the centre
    slope = np.gradient(signal, time_axis)
    period = sent[:127]
    middle = placement.centre + ui_ps / 2
    first = math.ceil((start * 1e12 - middle) / ui_ps)
    last = math.floor((stop * 1e12 - ui_ps - middle) / ui_ps)
    centre_instants = (np.arange(first, last + 1) * ui_ps + middle) * 1e-12
    for name, times in (("trained", np.sort(np.concatenate(list(instants.values())))), ("centre", centre_instants)):
        samples = wave.sample(time_axis, signal, times)
        labels = eye.labels(samples.size, period, eye.align(samples, period))
        print(f"sampled_bits_{name} = {samples.size}")
        report(f"eye_height_{name}_mv", eye.eye_height(samples, labels) * 1e3, 2)
        slopes = np.interp(times, time_axis, slope)
        for offset_name, offset in (("offset", values["sampler_offset"]), ("no_offset", 0.0)):
            rate = sweeps.voltage_ber(samples, labels, slopes, values["noise_rms"],
                                      modelbench.RANDOM_JITTER_PS * 1e-12, offset)
            report(f"ber_log10_voltage_{name}_{offset_name}", rate.log10_rate, 1)
            report(f"least_q_voltage_{name}_{offset_name}", rate.least_q, 1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ber estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
