import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from vicinal import bits, decks, prbs, slip  # noqa: E402

UI = decks.UI
PERIOD = np.array(prbs.prbs7(127), dtype=np.int8)


def ports(stream):
    """Four port streams that carry stream, word k holding bits 4 k to 4 k + 3 in bits.ORDER."""
    stream = np.asarray(stream, dtype=np.int8)
    words = stream.size // 4
    return np.array([[stream[4 * word + bits.ORDER.index(port)] for word in range(words)] for port in range(4)],
                    dtype=np.int8)


def sent_with_slip(offset, words_before, words_after, shift, words_between=8):
    """The periodic stream at offset for words_before words, shift bits later from then on."""
    index = np.arange(4 * (words_before + words_between + words_after))
    moved = index + offset + np.where(index >= 4 * words_before, shift, 0)
    return PERIOD[moved % PERIOD.size]


def windows(words_before, words_after, words_between=8):
    return slice(0, words_before), slice(words_before + words_between, words_before + words_between + words_after)


@pytest.mark.parametrize("shift", [1, 2, -1])
def test_slip_reads_the_shift(shift):
    streams = ports(sent_with_slip(17, 40, 33, shift))
    before, after = windows(40, 33)
    found, offset, (errors_before, counted_before), (errors_after, counted_after) = slip.slip(
        streams, before, after, PERIOD)
    assert found == shift
    assert offset == 17
    assert errors_before == errors_after == 0
    assert (counted_before, counted_after) == (160, 132)


def test_slip_counts_an_error_outside_the_slip():
    stream = sent_with_slip(5, 40, 33, 1)
    stream[7] ^= 1
    stream[4 * 48 + 10] ^= 1
    before, after = windows(40, 33)
    found, _, (errors_before, _), (errors_after, _) = slip.slip(ports(stream), before, after, PERIOD)
    assert found == 1
    assert (errors_before, errors_after) == (1, 1)


def test_errors_inside_the_slip_are_not_counted():
    stream = sent_with_slip(5, 40, 33, 1)
    stream[4 * 40:4 * 48] ^= 1
    before, after = windows(40, 33)
    _, _, (errors_before, _), (errors_after, _) = slip.slip(ports(stream), before, after, PERIOD)
    assert errors_before == errors_after == 0


def test_a_short_record_fails():
    streams = ports(sent_with_slip(0, 40, 30, 1))
    before, after = windows(40, 30)
    with pytest.raises(ValueError):
        slip.slip(streams, before, after, PERIOD)


def test_edge_streams_one_bit_late():
    stream = sent_with_slip(9, 60, 0, 0, 0)
    data = ports(stream)
    late = ports(PERIOD[(np.arange(stream.size) + 9 + 1) % PERIOD.size])
    words = slice(3, 40)
    offset, errors, _ = slip.alignment(data, slice(0, 60), PERIOD)
    assert (offset, errors) == (9, 0)
    assert slip.stream_errors(late, words, PERIOD, offset, 1) == (0, 4 * 37)
    # the data's own bits are a bit early for this setting
    assert slip.stream_errors(data, words, PERIOD, offset, 1)[0] > 30


def test_swapped_edge_ports_fail():
    stream = PERIOD[(np.arange(240) + 3) % PERIOD.size]
    edges = ports(stream)
    assert slip.stream_errors(edges, slice(0, 60), PERIOD, 3)[0] == 0
    swapped = edges[[2, 1, 0, 3]]
    assert slip.stream_errors(swapped, slice(0, 60), PERIOD, 3)[0] > 30
    swapped = edges[[1, 0, 2, 3]]
    assert slip.stream_errors(swapped, slice(0, 60), PERIOD, 3)[0] > 30


def test_expected_streams_follow_the_word_order():
    expected = slip.expected_streams(PERIOD, 0, slice(2, 3))
    assert [int(expected[port][0]) for port in bits.ORDER] == [int(bit) for bit in PERIOD[8:12]]


def test_stream_errors_needs_four_ports_and_words():
    streams = ports(PERIOD[:120])
    with pytest.raises(ValueError):
        slip.stream_errors(streams[:3], slice(0, 10), PERIOD, 0)
    with pytest.raises(ValueError):
        slip.stream_errors(streams, slice(5, 5), PERIOD, 0)


def square(time_axis, period, phase=0.0):
    return np.sin(2 * np.pi * (time_axis - phase) / period)


def test_clean_clock_has_no_glitch():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    clock = square(time_axis, 4 * UI, 3e-12)
    assert slip.clock_glitches(time_axis, clock, 4 * UI, 1e-9, 19e-9, UI / 2) == 0


def test_clock_stepped_in_phase_has_no_glitch():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    # 4 ps of delay every ns, as the rotation moves it
    phase = 4e-12 * np.floor(time_axis / 1e-9)
    clock = square(time_axis, 4 * UI, phase)
    assert slip.clock_glitches(time_axis, clock, 4 * UI, 1e-9, 19e-9, UI / 2) == 0


def test_a_missing_clock_edge_is_counted():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    clock = square(time_axis, 8 * UI)
    # one rising edge held back a whole period
    hold = (time_axis > 10e-9 - 100e-12) & (time_axis < 10e-9 + 8 * UI - 100e-12)
    clock[hold] = -1.0
    assert slip.clock_glitches(time_axis, clock, 8 * UI, 1e-9, 19e-9, UI / 2) >= 1


def test_an_extra_clock_edge_is_counted():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    clock = square(time_axis, 8 * UI)
    blip = (time_axis > 10.05e-9) & (time_axis < 10.08e-9)
    clock[blip] = -clock[blip]
    assert slip.clock_glitches(time_axis, clock, 8 * UI, 1e-9, 19e-9, UI / 2) >= 2


def test_a_clock_that_stops_is_counted():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    clock = square(time_axis, 16 * UI)
    clock[time_axis > 15e-9] = 0.5
    assert slip.clock_glitches(time_axis, clock, 16 * UI, 1e-9, 19e-9, UI / 2) >= 1
    assert slip.clock_glitches(time_axis, np.zeros_like(time_axis), 16 * UI, 1e-9, 19e-9, UI / 2) == 2


def test_a_clock_at_the_wrong_rate_is_counted():
    time_axis = np.arange(0.0, 20e-9, 1e-12)
    clock = square(time_axis, 8 * UI)
    assert slip.clock_glitches(time_axis, clock, 4 * UI, 1e-9, 19e-9, UI / 2) > 10


def test_garbled_record_fails():
    time_axis = np.arange(0.0, 2e-9, 1e-12)
    clock = square(time_axis, 8 * UI)
    garbled = time_axis.copy()
    garbled[100] = garbled[99]
    with pytest.raises(ValueError):
        slip.clock_glitches(garbled, clock, 8 * UI, 0.1e-9, 1.9e-9, UI / 2)
    with pytest.raises(ValueError):
        slip.decision_instants(time_axis, clock[:-5], 0.0, 2e-9)
    instants = slip.decision_instants(time_axis, clock, 0.0, 1.9e-9)
    outputs = [clock] * 4
    outputs[2] = np.full_like(clock, np.nan)
    with pytest.raises(ValueError):
        slip.port_streams(time_axis, outputs, instants)
    with pytest.raises(ValueError):
        slip.port_streams(time_axis, outputs[:3], instants)


def test_words_decided_at_both_clock_edges():
    stream = PERIOD[(np.arange(4 * 40) + 11) % PERIOD.size]
    period = 4 * UI
    time_axis = np.arange(0.0, 41 * period, 1e-12)
    word = np.minimum((time_axis // period).astype(int), 39)
    outputs = [np.where(stream[4 * word + bits.ORDER.index(port)] > 0, 0.3, -0.3) for port in range(4)]
    clock = square(time_axis, 2 * period, period / 2)
    instants = slip.decision_instants(time_axis, clock, 0.0, 40 * period)
    assert instants.size == 40
    streams = slip.port_streams(time_axis, outputs, instants)
    offset, errors, counted = slip.alignment(streams, slice(0, 40), PERIOD)
    assert (offset, errors, counted) == (11, 0, 160)
    later = slice(5, 40)
    assert slip.alignment(streams, later, PERIOD)[0] == 11


def test_window_picks_words_after_start_up_to_stop():
    instants = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert slip.window(instants, 2.0, 4.0) == slice(2, 4)
    assert slip.window(instants, 0.0, 9.0) == slice(0, 5)


def test_code_direction():
    period = 2 * UI
    codes = np.arange(0, 128, 4)
    delays = (20e-12 + codes / 128 * period) % period
    assert slip.code_direction(delays, period) == 1
    assert slip.code_direction(delays[::-1], period) == -1
    with pytest.raises(ValueError):
        slip.code_direction(np.full(32, 30e-12), period)
    with pytest.raises(ValueError):
        slip.code_direction([1e-12, np.nan, 3e-12, 4e-12], period)


def test_edge_bit():
    assert slip.edge_bit(16, 1) == 0
    assert slip.edge_bit(48, 1) == 1
    assert slip.edge_bit(48, -1) == -1
    assert slip.edge_bit(16, -1) == 0
    assert slip.edge_bit(80, 1) == 1
    assert slip.edge_bit(112, 1) == 2
    for offset in (32, 96, 30):
        with pytest.raises(ValueError):
            slip.edge_bit(offset, 1)
    with pytest.raises(ValueError):
        slip.edge_bit(16, 0)


def sources(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"vl_(\w+) \S+ 0 (.*)$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def test_code_schedule_switches_every_unit_of_a_step_at_once():
    text = decks.code_schedule("d", [(0.0, 43), (1e-9, 47), (2e-9, 60), (3e-9, 64)], 1.2)
    lines = sources(text)
    assert set(lines) | {"dquad0"} == set(decks.code_levels("d", 43))
    # a line that moves runs through the logic's buffer; dquad0 stays high, its buffer at rest
    moving = [node for node, line in lines.items() if line.startswith("pwl")]
    assert len(moving) >= 10
    assert all(f"xdrv_{node} {node}_drv {node}_src vdd 0 sg13g2_buf_2" in text for node in moving)
    assert "vl_dquad0 dquad0_src vdd 0\nrl_dquad0 dquad0_src dquad0 1k" in text
    # 43 to 47 in quadrant 1 turns weights 21 down to 17: units 17 to 20 fall together
    for unit in range(17, 21):
        assert lines[f"dw{unit}"].startswith("pwl(0.000000e+00 1.2 9.500000e-10 1.2 1.000000e-09 0")
    assert lines["dw16"] == "pwl(0.000000e+00 1.2 1.950000e-09 1.2 2.000000e-09 0)"
    assert lines["dw3"] == "pwl(0.000000e+00 1.2 2.950000e-09 1.2 3.000000e-09 0)"
    assert lines["dquad1"] == "pwl(0.000000e+00 0 2.950000e-09 0 3.000000e-09 1.2)"


def test_code_schedule_holds_levels_between_steps():
    for node, line in sources(decks.code_schedule("e", [(0.0, 0), (1e-9, 127), (1.5e-9, 5)], 1.2)).items():
        if line.startswith("pwl"):
            values = [float(value) for value in line[4:-1].split()]
            times, levels = values[::2], values[1::2]
            assert times == sorted(times)
            assert set(levels) <= {0.0, 1.2}


def test_code_schedule_refuses_steps_closer_than_an_edge():
    with pytest.raises(ValueError):
        decks.code_schedule("d", [(0.0, 43), (1e-9, 47), (1.04e-9, 51)], 1.2)
    with pytest.raises(ValueError):
        decks.code_schedule("d", [], 1.2)
    with pytest.raises(ValueError):
        decks.code_schedule("d", [(0.0, 43), (1e-9, 128)], 1.2)


def test_slip_schedule_of_the_lane_bench():
    data, edge, times = lane.slip_schedules(43, 2e-9)
    assert [code for _, code in edge[:4]] == [75, 59, 91, 75]
    assert times["late"] - times["early"] == pytest.approx(lane.EDGE_STRETCH * UI)
    assert [code for _, code in data] == list(range(43, 108, 4))
    assert edge[-1][1] == (43 + 64 + 32) % 128
    # both interpolators step together, four codes at a time, one step a spacing
    assert [time for time, _ in data[1:]] == [time for time, _ in edge[4:]]
    assert np.allclose(np.diff([time for time, _ in data[1:]]), lane.STEP_SPACING)
    assert all((later - earlier) % 128 == 4 for (_, earlier), (_, later) in zip(edge[3:], edge[4:]))
    assert times["settled"] == pytest.approx(data[-1][0] + lane.STEP_SPACING)


CASE = Path(__file__).resolve().parent / "cases" / "slip_edges.npz"


def recorded_edges(order=(0, 1, 2, 3), settings=None):
    """Data errors and edge (errors, bits) of each stretch, from the edge stretches of a tt lane run."""
    case = np.load(CASE)
    time_axis = case["begin"] + case["step"] * np.arange(case["ck2g"].size)
    stretches = [(start, stop, int(codes)) for start, stop, codes in case["stretches"]]
    if settings:
        stretches = [(start, stop, codes) for (start, stop, _), codes in zip(stretches, settings)]
    instants = slip.decision_instants(time_axis, case["ck2g"].astype(float), case["first"], stretches[-1][1])
    data = slip.port_streams(time_axis, [case[f"d4g{port}"].astype(float) for port in range(4)], instants)
    edges = slip.port_streams(time_axis, [case[f"e4g{port}"].astype(float) for port in order], instants)
    offset, errors, _ = slip.alignment(data, slice(0, instants.size), case["period"])
    return errors, slip.edge_errors(edges, instants, stretches, case["period"], offset, 1)


def test_recorded_edge_outputs_carry_the_bits_around_each_crossing():
    errors, halves = recorded_edges()
    assert errors == 0
    assert halves == [(0, 72), (0, 72)]


@pytest.mark.parametrize("order", [(2, 1, 0, 3), (0, 3, 2, 1), (1, 0, 2, 3), (0, 2, 1, 3)])
def test_recorded_edge_outputs_exchanged_fail(order):
    _, halves = recorded_edges(order)
    assert all(errors > 8 for errors, _ in halves)


def test_recorded_edge_settings_exchanged_fail():
    _, halves = recorded_edges(settings=(48, 16))
    assert all(errors > 8 for errors, _ in halves)
