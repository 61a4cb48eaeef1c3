import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from vicinal import bits, prbs  # noqa: E402

UI = lane.UI


def word_waveforms(stream, start, phase_shift=0.0):
    """Four output waveforms that carry stream in the order d4g0, d4g2, d4g1, d4g3."""
    period = 4 * UI
    words = len(stream) // 4
    time_axis = np.arange(0.0, start + (words + 1) * period, 1e-12)
    outputs = {index: np.zeros_like(time_axis) for index in range(4)}
    order = [0, 2, 1, 3]
    for word in range(words):
        begin = start + word * period + phase_shift
        window = (time_axis >= begin) & (time_axis < begin + period)
        for slot, port in enumerate(order):
            outputs[port][window] = 0.3 if stream[4 * word + slot] else -0.3
    data = {"time": time_axis}
    # the next stage's 2 GHz clock crosses a quarter word after each word starts
    clock = np.sin(2 * np.pi * (time_axis - start - phase_shift - period / 4) / (2 * period))
    data["v(ck2g_p)"], data["v(ck2g_n)"] = clock / 2, -clock / 2
    for port in range(4):
        data[f"v(d4g{port}_p)"] = outputs[port] / 2
        data[f"v(d4g{port}_n)"] = -outputs[port] / 2
    return data


def test_decide_outputs_recovers_a_known_stream():
    stream = prbs.prbs7(508)
    data = word_waveforms(stream, 1e-9)
    streams, margin = lane.decide_outputs(data, 1e-9, 1e-9 + 127 * 4 * UI)
    received = bits.interleave(streams)
    errors, counted, _ = bits.compare(received, stream[:127])
    assert errors == 0 and counted >= 500
    assert margin == pytest.approx(0.3, abs=1e-6)


def test_decide_outputs_fails_without_the_clock():
    data = word_waveforms(prbs.prbs7(508), 1e-9)
    data["v(ck2g_p)"] = np.zeros_like(data["time"])
    data["v(ck2g_n)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError):
        lane.decide_outputs(data, 1e-9, 1e-9 + 127 * 4 * UI)


def test_decide_outputs_with_swapped_ports_gives_errors():
    stream = prbs.prbs7(508)
    data = word_waveforms(stream, 1e-9)
    data["v(d4g1_p)"], data["v(d4g2_p)"] = data["v(d4g2_p)"], data["v(d4g1_p)"]
    data["v(d4g1_n)"], data["v(d4g2_n)"] = data["v(d4g2_n)"], data["v(d4g1_n)"]
    streams, _ = lane.decide_outputs(data, 1e-9, 1e-9 + 127 * 4 * UI)
    errors, counted, _ = bits.compare(bits.interleave(streams), stream[:127])
    assert errors > counted // 8


def test_divider_start_finds_the_first_regular_toggle():
    time_axis = np.arange(0.0, 6e-9, 1e-12)
    clock = np.sin(2 * np.pi * time_axis / (8 * UI))
    # a stuck clock for the first 1.5 ns
    clock[time_axis < 1.5e-9] = np.sign(np.sin(2 * np.pi * time_axis[time_axis < 1.5e-9] / 0.37e-9))
    data = {"time": time_axis, "v(ck2g_p)": clock / 2, "v(ck2g_n)": -clock / 2}
    start = lane.divider_start(data)
    assert 1.5e-9 <= start <= 1.5e-9 + 4 * UI


def test_divider_start_fails_without_a_clock():
    time_axis = np.arange(0.0, 2e-9, 1e-12)
    data = {"time": time_axis, "v(ck2g_p)": np.zeros_like(time_axis), "v(ck2g_n)": np.zeros_like(time_axis)}
    with pytest.raises(RuntimeError):
        lane.divider_start(data)


def test_pre_roll_follows_the_channel_memory():
    dt = 1e-12
    time_axis = np.arange(0.0, 3.5e-9, dt)
    short = {"channel": {"dt": dt, "step": 1 - np.exp(-time_axis / 100e-12)},
             "data_path_delay": 250e-12, "delays": {"sampler": 10e-12, "dmx12": 10e-12}}
    long = dict(short, channel={"dt": dt, "step": 1 - np.exp(-time_axis / 200e-12)})
    ahead_short, behind = lane.pre_roll(short)
    ahead_long, _ = lane.pre_roll(long)
    # 1 % settling of one pole is 4.6 time constants
    assert ahead_short == int(np.ceil(4.6052e-10 / UI)) + 2
    assert ahead_long > ahead_short
    assert behind == int(np.ceil((250e-12 + 20e-12 + 4 * UI) / UI)) + 2


def test_slip_figures_get_their_own_names_in_the_lane_bench():
    assert lane.slip_name("soa_warnings = 143") == "slip_soa_warnings = 143"
    assert lane.slip_name("edge_bit_errors = 0") == "slip_edge_bit_errors = 0"
    assert lane.slip_name("slip_errors = 1") == "slip_errors = 1"
    with pytest.raises(ValueError):
        lane.slip_name("garbled line")


def test_lane_and_slip_prints_both_runs_and_fails_with_either(monkeypatch, capsys):
    def lane_run(corner, measured, model, code):
        print("bit_errors = 0")

    def slip_run(corner, measured, model, code, out=print):
        out("edge_bit_errors = 0")
        out("soa_warnings = 3")

    monkeypatch.setattr(lane, "lane_figures", lane_run)
    monkeypatch.setattr(lane, "slip_figures", slip_run)
    lane.lane_and_slip(None, {}, {"code": 38})
    assert capsys.readouterr().out.split("\n")[:3] == ["bit_errors = 0", "slip_edge_bit_errors = 0",
                                                        "slip_soa_warnings = 3"]

    def failed_slip(corner, measured, model, code, out=print):
        raise RuntimeError("no operating point")

    monkeypatch.setattr(lane, "slip_figures", failed_slip)
    with pytest.raises(RuntimeError):
        lane.lane_and_slip(None, {}, {"code": 38})


def settling_measured(ahead_tau=100e-12):
    dt = 1e-12
    time_axis = np.arange(0.0, 3.5e-9, dt)
    return {"channel": {"dt": dt, "step": 1 - np.exp(-time_axis / ahead_tau)},
            "data_path_delay": 250e-12, "delays": {"sampler": 10e-12, "dmx12": 10e-12}}


def test_parts_count_the_bits_of_one_run():
    measured = settling_measured()
    ahead, behind, parts = lane.part_patterns(measured)
    share = lane.COUNTED_BITS // lane.LANE_PARTS
    assert len(parts) == lane.LANE_PARTS == 2
    stream = prbs.prbs7(ahead + lane.COUNTED_BITS + behind)
    assert all(len(part) == ahead + share + behind for part in parts)
    counted = [bit for part in parts for bit in part[ahead:ahead + share]]
    assert counted == list(stream[ahead:ahead + lane.COUNTED_BITS])
    # each part carries the channel's memory of its own counted bits
    assert list(parts[1][:ahead]) == list(stream[share:share + ahead])


def lane_parts_result(errors, counted, margin, clock_start, breaches, offset, power, high=0.3):
    samples = np.where(np.array([prbs.prbs7(254)]).ravel() == 1, high, -0.3)
    return {"clock_start": clock_start, "margin": margin, "errors": errors, "counted": counted,
            "samples": samples, "model_samples": samples * 0.8, "offset": offset, "breaches": breaches,
            "devices": 460, "power": power}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lane_figures_add_the_parts_and_take_the_worst(monkeypatch, capsys, order):
    results = [lane_parts_result(2, 260, 0.30, 0.5e-9, {("xm1", "vgd"), ("xm2", "vds")}, -3e-12, 0.28, high=0.3),
               lane_parts_result(1, 256, 0.25, 0.7e-9, {("xm1", "vgd")}, 2e-12, 0.30, high=0.2)]
    results = [results[index] for index in order]
    calls = iter(results)
    monkeypatch.setattr(lane, "lane_part", lambda *args: next(calls))
    monkeypatch.setattr(lane, "part_patterns", lambda measured: (30, 10, [prbs.prbs7(296)] * 2))
    lane.lane_figures(type("Corner", (), {"name": "ss_hot"})(), {}, {}, 35)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["bit_errors"] == "3" and printed["bits_counted"] == "516"
    assert printed["output_margin_mv"] == "250.00" and printed["divider_start_ns"] == "0.70"
    assert printed["soa_warnings"] == "2" and printed["sampling_offset_ps"] == "-3.00"
    assert printed["receiver_power_mw"] == "290.00"
    # lowest one of the second part minus highest zero of either
    assert printed["eye_height_mv"] == "500.00" and printed["eye_height_model_mv"] == "400.00"
    assert printed["eye_height_error_pct"] == "20.00"


def test_lane_figures_fail_with_either_part(monkeypatch):
    def failing(corner, measured, model, code, sent, counted_bits, name):
        if name == "lane2":
            raise RuntimeError("no operating point")
        return lane_parts_result(0, 256, 0.3, 0.5e-9, set(), 0.0, 0.3)

    monkeypatch.setattr(lane, "lane_part", failing)
    monkeypatch.setattr(lane, "part_patterns", lambda measured: (30, 10, [prbs.prbs7(296)] * 2))
    with pytest.raises(RuntimeError):
        lane.lane_figures(type("Corner", (), {"name": "ss_hot"})(), {}, {}, 35)


def test_stretch_scan_ends_name_the_first_miss_or_a_bound():
    lines = []
    lane.stretch_scan_ends({"ppm_tracked": 360.0, "ppm_first_missed": 390.0, "sj_tolerance_uipp": 1.0}, lines.append)
    assert lines == ["ppm_first_missed = 390", "ppm_tracked_bound = 0", "sj_tolerance_uipp_bound = 1"]
    lines = []
    lane.stretch_scan_ends({"ppm_tracked": 300.0, "sj_tolerance_uipp": 0.7, "sj_first_missed_uipp": 0.8}, lines.append)
    assert lines == ["ppm_tracked_bound = 1", "sj_first_missed_uipp = 0.800", "sj_tolerance_uipp_bound = 0"]
    # a miss at or below the passing figure is a garbled scan
    with pytest.raises(RuntimeError):
        lane.stretch_scan_ends({"ppm_tracked": 360.0, "ppm_first_missed": 330.0, "sj_tolerance_uipp": 0.7}, lines.append)
