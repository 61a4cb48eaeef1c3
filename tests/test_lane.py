import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from vicinal import bits, prbs  # noqa: E402

UI = lane.UI


def ideal_delays(codes, offset):
    return np.array([(offset + code * lane.CLOCK_PERIOD / 128) % lane.CLOCK_PERIOD for code in codes])


def test_choose_code_finds_the_code_that_lands_on_target():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 10e-12)
    target = 10e-12 + 37 * lane.CLOCK_PERIOD / 128
    code, error, _ = lane.choose_code(delays, codes, target)
    assert code in (37, 37 + 64)
    assert abs(error) < 0.05e-12


def test_choose_code_wraps_across_the_period():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 120e-12)
    target = (120e-12 + 126 * lane.CLOCK_PERIOD / 128) % UI
    code, error, _ = lane.choose_code(delays, codes, target)
    assert code in (126, 62)
    assert abs(error) < 0.05e-12


def test_choose_code_moves_with_the_target():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 0.0)
    early, _, _ = lane.choose_code(delays, codes, 5 * lane.CLOCK_PERIOD / 128)
    late, _, _ = lane.choose_code(delays, codes, 20 * lane.CLOCK_PERIOD / 128)
    assert (late - early) % 64 == 15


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


def test_soa_count_reads_warnings_and_probes():
    log = "\n".join([
        "Instance: q.xlane.xq1.qnpn13g2 Model: x Time: 1e-10 |Vce|=1.606 has exceeded Vce_max=1.6",
        "Instance: q.xlane.xq1.qnpn13g2 Model: x Time: 2e-10 |Vce|=1.61 has exceeded Vce_max=1.6",
        "Instance: q.xlane.xq2.qnpn13g2 Model: x Time: 2e-10 |Vbe|=1.7 has exceeded Vbe_max=1.6",
    ])
    devices = [("xlane.xm1", "a", "b", "c"), ("xlane.xm2", "d", "e", "f")]
    measured = {"mosvds0": 1.40, "mosvgs0": 0.5, "mosvds1": 1.0, "mosvgs1": 1.20}
    assert lane.soa_count(log, measured, devices) == 3
    measured["mosvgs1"] = 1.33
    assert lane.soa_count(log, measured, devices) == 4


def test_soa_count_fails_on_a_missing_probe():
    devices = [("xlane.xm1", "a", "b", "c")]
    with pytest.raises(RuntimeError):
        lane.soa_count("", {"mosvds0": 0.3}, devices)


def test_rename_supply_keeps_subcircuits():
    body = ".subckt cell a vdd\nxm a a vdd vdd sg13_lv_pmos\n.ends cell\nvvdd vdd 0 1.2\nx1 n vdd cell\nlet p = v(vdd)\n"
    renamed = lane.rename_supply(body)
    assert "xm a a vdd vdd sg13_lv_pmos" in renamed
    assert "vvdd vdd_supply 0 1.2" in renamed
    assert "x1 n vdd_supply cell" in renamed
    assert "let p = v(vdd_supply)" in renamed
