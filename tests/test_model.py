import ctypes
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal.picode import QUADRANT_GRAY, code_to_bits
from vicinal.prbs import prbs7

PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"
LIBRARY = ROOT / "build" / "model" / "libvicinal_model.so"
AMI_LIBRARY = ROOT / "build" / "model" / "vicinal_rx_x86_amd64.so"
UI = 62.5e-12
KEPT = [0, 10, 16, 26, 32, 42, 48, 58]
LATENCY = 3  # 1 + ceil((2 + 4.5) ns / 4 ns) for the test parameters
WORDS = ctypes.c_uint32 * 1


@pytest.fixture(scope="module")
def lib():
    subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "-j2"], check=True)
    library = ctypes.CDLL(str(LIBRARY))
    library.model_open.argtypes = [ctypes.c_char_p]
    library.model_configure.argtypes = [ctypes.c_int, ctypes.c_double, ctypes.c_double, ctypes.c_double,
                                        ctypes.c_int, ctypes.c_int]
    library.model_time.restype = ctypes.c_double
    library.model_codes.argtypes = [ctypes.c_int, ctypes.POINTER(ctypes.c_uint32), ctypes.c_int,
                                    ctypes.POINTER(ctypes.c_uint32)]
    library.model_pad_time.restype = ctypes.c_double
    library.model_waveform.argtypes = [ctypes.c_char_p, ctypes.c_int, ctypes.c_int, ctypes.POINTER(ctypes.c_int),
                                       ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_int]
    yield library
    library.model_close()


def read_params(path=PARAMS):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            params[words[0]] = words[1:]
    return params


def write_params(path, params, header="# written by tests/test_model.py from the hand-made test parameters"):
    lines = [header] + [" ".join([key] + values) for key, values in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def variant(tmp_path, name="variant.txt", **changes):
    params = read_params()
    for key, value in changes.items():
        params[key] = [str(word) for word in value] if isinstance(value, (list, tuple)) else [str(value)]
    return write_params(tmp_path / name, params)


# linear output and output pairs, unequal on the two sides so that a swapped sign shows
TRANSFER = ["-1", "-0.3", "-0.2", "-0.2", "0", "0", "0.2", "0.2", "0.5", "0.26", "1", "0.3"]


def with_transfer(params, stage, pairs):
    params = dict(params)
    del params[f"ctle{stage}_limit"]
    params[f"ctle{stage}_transfer"] = list(pairs)
    return params


def word(quadrant, weight):
    quad0, quad1 = QUADRANT_GRAY[quadrant]
    return quad0 | quad1 << 1, WORDS((1 << weight) - 1)


def code_word(code):
    quad0, quad1, units = code_to_bits(code % 128)
    return quad0 | quad1 << 1, WORDS(sum(bit << j for j, bit in enumerate(units)))


def legal_path(start, move, cycles):
    """(quadrant, weight) a cycle: at most 4 codes a step, quadrant bits change only on the shared phase."""
    quadrant, step = divmod(start % 128, 32)
    weight = step if quadrant % 2 == 0 else 32 - step
    path = []
    remaining = move
    for _ in range(cycles):
        if remaining != 0:
            up = remaining > 0
            # weight grows with the code in even quadrants
            grows = up == (quadrant % 2 == 0)
            at_boundary = weight == (32 if grows else 0)
            if at_boundary:
                quadrant = (quadrant + (1 if up else -1)) % 4
            else:
                room = 32 - weight if grows else weight
                size = min(4, abs(remaining), room)
                weight += size if grows else -size
                remaining -= size if up else -size
        path.append((quadrant, weight))
    assert remaining == 0, "path too short for the move"
    return path


def held_and_moved(start, move, cycles, still=10):
    quadrant, step = divmod(start % 128, 32)
    held = [(quadrant, step if quadrant % 2 == 0 else 32 - step)] * cycles
    return held, held[:still] + legal_path(start, move, cycles - still)


def path_code(quadrant, weight):
    return (32 * quadrant + (weight if quadrant % 2 == 0 else 32 - weight)) % 128


class Run:
    def __init__(self, lib, data_path, edge_path=None, pattern=1, seed=3, train=4, align=3, ppm=0.0, params=PARAMS,
                 jitter=(0.0, 0.0)):
        assert lib.model_open(str(params).encode()) == 0
        lib.model_configure(pattern, ppm, jitter[0], jitter[1], train, align)
        lib.model_restart(seed)
        if edge_path is None:
            edge_path = [None] * len(data_path)
        data = (ctypes.c_uint32 * 2)()
        edges = (ctypes.c_uint32 * 1)()
        self.bits, self.edges, self.times, self.pads = [], [], [], []
        for data_code, edge_code in zip(data_path, edge_path):
            quad_d, w_d = word(*data_code) if isinstance(data_code, tuple) else code_word(data_code)
            if edge_code is None:
                edge_code = path_code(*data_code) + 32 if isinstance(data_code, tuple) else data_code + 32
            quad_e, w_e = word(*edge_code) if isinstance(edge_code, tuple) else code_word(edge_code)
            lib.model_cycle(quad_d, w_d, quad_e, w_e, data, edges)
            value = data[0] | data[1] << 32
            self.bits.append([(value >> i) & 1 for i in range(64)])
            self.edges.append([(edges[0] >> j) & 1 for j in range(8)])
            self.times.append(lib.model_time())
            self.pads.append([lib.model_pad_time(0, i) for i in range(64)])
        self.faults = lib.model_code_faults()

    def stream(self, first):
        return [bit for group in self.bits[first:] for bit in group]


def prbs7_offset(bits):
    reference = prbs7(127 + len(bits))
    for offset in range(127):
        if reference[offset:offset + len(bits)] == list(bits):
            return offset
    return None


@pytest.fixture(scope="module")
def centre(lib):
    """A data code near the eye centre for seed 3, from the error-free span of a code sweep."""
    good = []
    for code in range(0, 64, 4):
        run = Run(lib, [code] * 30)
        good.append(prbs7_offset(run.stream(LATENCY + 1)) is not None)
    assert any(good) and not all(good), "the sweep must find both open and closed codes"
    spans = [code for index, code in enumerate(range(0, 64, 4)) if good[index] and good[index - 1]
             and good[(index + 1) % len(good)]]
    return spans[len(spans) // 2]


# parameter file

def test_open_reads_the_test_parameters(lib):
    assert lib.model_open(str(PARAMS).encode()) == 0
    assert PARAMS.read_text().splitlines()[0].startswith("# hand-made for tests")


@pytest.mark.parametrize("change", [
    "missing_file", "unknown_key", "missing_key", "non_number", "short_table", "long_table", "repeated_key",
    "boost_out_of_range", "period_not_two_ui", "empty_file", "clock_without_a_turn", "fall_on_rise",
    "no_limit_or_transfer", "limit_and_transfer", "odd_transfer", "short_transfer", "falling_transfer_inputs",
    "falling_transfer_outputs", "transfer_beside_zero", "transfer_not_a_number", "negative_limit",
])
def test_open_fails_on_a_bad_file(lib, tmp_path, change, capfd):
    params = read_params()
    path = tmp_path / "bad.txt"
    if change == "missing_file":
        path = tmp_path / "absent.txt"
    elif change == "empty_file":
        path.write_text("")
    else:
        if change == "unknown_key":
            params["clock_skew"] = ["1e-12"]
        elif change == "missing_key":
            del params["aperture"]
        elif change == "non_number":
            params["pad_delay"] = ["9e-11x"]
        elif change == "short_table":
            params["clock_rise"] = params["clock_rise"][:127]
        elif change == "long_table":
            params["ctle2_code3"] = params["ctle2_code3"] + ["1"]
        elif change == "boost_out_of_range":
            params["boost1"] = ["8"]
        elif change == "period_not_two_ui":
            params["clock_period"] = ["1.3e-10"]
        elif change == "clock_without_a_turn":
            params["clock_rise"] = ["5e-11"] * 128
        elif change == "fall_on_rise":
            params["clock_fall"] = params["clock_rise"]
        elif change == "no_limit_or_transfer":
            del params["ctle2_limit"]
        elif change == "limit_and_transfer":
            params["ctle2_transfer"] = TRANSFER
        elif change == "odd_transfer":
            params = with_transfer(params, 2, TRANSFER[:-1])
        elif change == "short_transfer":
            params = with_transfer(params, 2, TRANSFER[:8])
        elif change == "falling_transfer_inputs":
            params = with_transfer(params, 2, TRANSFER[2:4] + TRANSFER[:2] + TRANSFER[4:])
        elif change == "falling_transfer_outputs":
            params = with_transfer(params, 2, TRANSFER[:-1] + ["0.1"])
        elif change == "transfer_beside_zero":
            params = with_transfer(params, 2, [str(float(word) + 2 * (index % 2 == 0)) for index, word in enumerate(TRANSFER)])
        elif change == "transfer_not_a_number":
            params = with_transfer(params, 2, TRANSFER[:-1] + ["nan"])
        elif change == "negative_limit":
            params["ctle1_limit"] = ["-0.5"]
        write_params(path, params)
        if change == "repeated_key":
            path.write_text(path.read_text() + "ui 6.25e-11\n")
    assert lib.model_open(str(path).encode()) != 0
    assert "model_open" in capfd.readouterr().err
    assert math.isnan(lib.model_time())
    assert lib.model_code_faults() == -1


# known answers of the signal path

def identity(delay=0):
    return ["1", "1e10", "1e10", "1e15", str(delay)]


def waveform(lib, path, bits, dt, count, boosts=(0, 0)):
    bits_array = (ctypes.c_int * len(bits))(*bits)
    out = (ctypes.c_double * count)()
    status = lib.model_waveform(str(path).encode(), boosts[0], boosts[1], bits_array, len(bits), dt, out, count)
    assert status == 0
    return np.array(out)


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("form", ["zero_on_pole1", "zero_far"])
def test_ctle_stage_gives_a_one_pole_step(lib, tmp_path, stage, form):
    pole = 4e9
    one_pole = ["1", "1e10", "1e10", str(pole), "0"] if form == "zero_on_pole1" else ["1", "1e15", str(pole), "1e15", "0"]
    changes = {"channel_step": [0, 1], "channel_v0": 0, "ctle1_limit": 1e3, "ctle2_limit": 1e3,
               f"ctle{stage}_code0": one_pole, f"ctle{3 - stage}_code0": identity()}
    path = variant(tmp_path, **changes)
    dt = 0.25e-12
    out = waveform(lib, path, [0] * 4 + [1] * 60, dt, 4000)
    tau = 1 / (2 * math.pi * pole)
    start = 2e-10 + 4 * UI + 0.5e-12
    for multiple in (0.5, 1, 2, 3):
        expected = 1 - math.exp(-multiple)
        assert abs(out[round((start + multiple * tau) / dt)] - expected) < 0.01


def test_ctle_delay_shifts_the_response(lib, tmp_path):
    pole = 4e9
    base = {"channel_step": [0, 1], "channel_v0": 0, "ctle1_limit": 1e3, "ctle2_limit": 1e3,
            "ctle1_code0": ["1", "1e10", "1e10", str(pole), "0"], "ctle2_code0": identity()}
    plain = waveform(lib, variant(tmp_path, "plain.txt", **base), [0] * 4 + [1] * 60, 1e-12, 900)
    base["ctle2_code0"] = identity(delay=20e-12)
    delayed = waveform(lib, variant(tmp_path, "delayed.txt", **base), [0] * 4 + [1] * 60, 1e-12, 900)
    assert np.max(np.abs(delayed[20:] - plain[:-20])) < 1e-3
    assert np.max(np.abs(delayed[:-20] - plain[:-20])) > 0.1


@pytest.mark.parametrize("stage", [1, 2])
def test_limiter_clips_at_the_limit(lib, tmp_path, stage):
    limits = {"ctle1_limit": 1e3, "ctle2_limit": 1e3}
    limits[f"ctle{stage}_limit"] = 0.25
    common = dict(channel_step=[0, 1], ctle1_code0=identity(), ctle2_code0=identity(), **limits)
    large = waveform(lib, variant(tmp_path, "large.txt", channel_v0=-2, **dict(common, channel_step=[0, 4])),
                     [0] * 4 + [1] * 8, 1e-12, 1000)
    assert abs(large[100] + 0.25) < 1e-6
    assert abs(large[-1] - 0.25) < 1e-6
    small = waveform(lib, variant(tmp_path, "small.txt", channel_v0=-0.01, **dict(common, channel_step=[0, 0.02])),
                     [0] * 4 + [1] * 8, 1e-12, 1000)
    assert abs(small[-1] - 0.25 * math.tanh(0.01 / 0.25)) < 1e-7
    assert abs(small[-1] - 0.01) < 2e-5


@pytest.mark.parametrize("stage", [1, 2])
def test_transfer_table_shapes_the_stage(lib, tmp_path, stage):
    params = read_params()
    params.update(channel_step=["0", "1"], ctle1_code0=identity(), ctle2_code0=identity(), ctle1_limit=["1e3"],
                  ctle2_limit=["1e3"])
    params = with_transfer(params, stage, TRANSFER)

    def run(name, swing):
        changed = dict(params, channel_v0=[str(-swing)], channel_step=["0", str(2 * swing)])
        out = waveform(lib, write_params(tmp_path / name, changed), [0] * 4 + [1] * 8, 1e-12, 1000)
        return out[100], out[-1]

    # beyond the table, between its pairs on each side, and on its linear middle
    assert run("large.txt", 2.0) == pytest.approx((-0.3, 0.3), abs=1e-6)
    assert run("middle.txt", 0.35) == pytest.approx((-0.21875, 0.23), abs=1e-6)
    assert run("small.txt", 0.01) == pytest.approx((-0.01, 0.01), abs=1e-6)


@pytest.mark.parametrize("tx_start", [2e-10, 2.0003e-10, 2.0011e-10])
def test_channel_superposition_matches_summed_pulses(lib, tmp_path, tx_start):
    params = read_params()
    step = np.array([float(value) for value in params["channel_step"]])
    v0 = float(params["channel_v0"][0])
    path = variant(tmp_path, ctle1_code0=identity(), ctle2_code0=identity(), ctle1_limit=1e3, ctle2_limit=1e3,
                   tx_start=tx_start)
    bits = prbs7(200)
    dt = UI / 32
    count = int((tx_start + 200 * UI) / dt)
    out = waveform(lib, path, bits, dt, count)

    def response(tau):
        return np.where(tau < 0, 0.0, np.interp(tau / 1e-12, np.arange(step.size), step))

    t = np.arange(count) * dt
    pulses = response(t[:, None] - (tx_start + np.arange(200) * UI)) - response(
        t[:, None] - (tx_start + np.arange(1, 201) * UI))
    expected = v0 + pulses @ np.array(bits, dtype=float)
    assert np.max(np.abs(out - expected)) < 2e-5
    assert np.max(np.abs(expected - v0)) > 0.5


def test_waveform_rejects_bad_input(lib, tmp_path, capfd):
    out = (ctypes.c_double * 10)()
    bits = (ctypes.c_int * 3)(0, 2, 1)
    assert lib.model_waveform(str(PARAMS).encode(), 5, 5, bits, 3, 1e-12, out, 10) != 0
    bits = (ctypes.c_int * 3)(0, 1, 1)
    assert lib.model_waveform(str(tmp_path / "absent.txt").encode(), 5, 5, bits, 3, 1e-12, out, 10) != 0
    assert lib.model_waveform(str(PARAMS).encode(), 8, 5, bits, 3, 1e-12, out, 10) != 0
    assert "model_waveform" in capfd.readouterr().err


# clocks, dividers and delivery

def test_bits_follow_the_pad_times(lib, centre):
    run = Run(lib, [centre] * 40)
    reference = prbs7(64 * 60)
    checked = 0
    for group, pads in zip(run.bits[LATENCY:], run.pads[LATENCY:]):
        for bit, pad in zip(group, pads):
            k = math.floor((pad - 9e-11 - 2e-10) / UI)
            assert bit == (reference[k] if k >= 0 else 0)
            checked += 1
    assert checked > 2000
    pads = np.array(run.pads[-1])
    assert np.allclose(np.diff(pads), UI, atol=1e-16)
    assert run.faults == 0


def test_delivery_waits_for_the_demux_latency(lib, centre):
    run = Run(lib, [centre] * 10)
    for cycle in range(LATENCY):
        assert all(math.isnan(pad) for pad in run.pads[cycle])
        assert run.bits[cycle] == [0] * 64
    assert all(math.isfinite(pad) for pad in run.pads[LATENCY])
    # the group sampled in cycle n reaches the logic LATENCY cycles later
    clock_path = 1.2e-9
    last_pad = run.pads[-1][63]
    assert run.times[-1 - LATENCY] - clock_path < last_pad + 0.5e-9 < run.times[-LATENCY] - clock_path + 0.5e-9


def test_pad_time_history(lib, centre):
    Run(lib, [centre] * 20)
    assert abs(lib.model_pad_time(1, 0) - lib.model_pad_time(0, 0) + 64 * UI) < 1e-16
    assert math.isnan(lib.model_pad_time(0, 64))
    assert math.isnan(lib.model_pad_time(0, -1))
    assert math.isnan(lib.model_pad_time(-1, 0))
    assert math.isnan(lib.model_pad_time(20 - LATENCY, 0))
    assert math.isfinite(lib.model_pad_time(20 - LATENCY - 1, 0))


@pytest.mark.parametrize("move, shift", [(64, 62.5e-12), (8, 7.8125e-12), (-8, -7.8125e-12), (-64, -62.5e-12)])
def test_final_code_sets_the_time(lib, centre, move, shift):
    held, moved = held_and_moved(centre + 64, move, 60)
    edge_held, edge_moved = held_and_moved(centre + 96, move, 60)
    a = Run(lib, held, edge_held)
    b = Run(lib, moved, edge_moved)
    assert a.faults == 0 and b.faults == 0
    assert abs((b.times[-1] - a.times[-1]) - shift) < 1e-16
    assert abs((b.times[5] - a.times[5])) < 1e-16


@pytest.mark.parametrize("move, slip", [(64, 1), (-64, -1)])
def test_rotating_the_codes_slips_the_word_by_one_bit(lib, centre, move, slip):
    held, moved = held_and_moved(centre, move, 80)
    edge_held, edge_moved = held_and_moved(centre + 32, move, 80)
    a = Run(lib, held, edge_held)
    b = Run(lib, moved, edge_moved)
    assert a.faults == 0 and b.faults == 0

    first = 40
    stream_a, stream_b = a.stream(first), b.stream(first)
    if slip > 0:
        assert stream_b[:-1] == stream_a[1:]
    else:
        assert stream_b[1:] == stream_a[:-1]
    assert a.stream(LATENCY)[:64 * 8] == b.stream(LATENCY)[:64 * 8]
    assert abs((b.pads[-1][0] - a.pads[-1][0]) - slip * UI) < 1e-16

    # kept edges still sit between their two bits
    for run in (a, b):
        for group, edges in zip(run.bits[first:], run.edges[first:]):
            for j, position in enumerate(KEPT):
                if group[position] == group[position + 1]:
                    assert edges[j] == group[position]


@pytest.mark.parametrize("aperture, slip", [(UI, 1), (-UI, -1)])
def test_aperture_delays_the_sampling_instant(lib, centre, tmp_path, aperture, slip):
    base = Run(lib, [centre] * 20)
    later = Run(lib, [centre] * 20, params=variant(tmp_path, aperture=2e-12 + aperture))
    stream, shifted = base.stream(LATENCY), later.stream(LATENCY)
    if slip > 0:
        assert shifted[:-1] == stream[1:]
    else:
        assert shifted[1:] == stream[:-1]
    assert abs((later.pads[-1][0] - base.pads[-1][0]) - slip * UI) < 1e-16
    assert later.times == base.times


def test_clock_tables_may_wrap_at_the_period(lib, centre, tmp_path):
    params = read_params()
    period = float(params["clock_period"][0])
    wrapped = {key: [repr(float(value) % period) for value in params[key]] for key in ("clock_rise", "clock_fall")}
    assert float(wrapped["clock_rise"][127]) < float(wrapped["clock_rise"][0])
    path = variant(tmp_path, **wrapped)
    codes = legal_path(centre, 64, 40)
    edges = legal_path(centre + 32, 64, 40)
    early_fall = variant(tmp_path, "early_fall.txt",
                         clock_fall=[repr(float(value) - period) for value in params["clock_fall"]])
    plain = Run(lib, codes, edges)
    for other in (path, early_fall):
        turned = Run(lib, codes, edges, params=other)
        assert turned.bits == plain.bits and turned.edges == plain.edges
        assert np.allclose(turned.times, plain.times, rtol=0, atol=1e-18)


def test_restart_draws_the_word_boundary(lib, centre):
    starts = set()
    for seed in range(24):
        run = Run(lib, [centre] * (LATENCY + 2), seed=seed)
        pad = run.pads[-1][0]
        starts.add(math.floor((pad - 9e-11 - 2e-10) / UI) % 64)
    assert len(starts) >= 8
    again = Run(lib, [centre] * (LATENCY + 2), seed=5)
    repeat = Run(lib, [centre] * (LATENCY + 2), seed=5)
    assert again.bits == repeat.bits and again.pads[LATENCY:] == repeat.pads[LATENCY:]


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_frequency_offset_stretches_the_bits(lib, centre, ppm):
    run = Run(lib, [centre] * 12, ppm=ppm)
    assert np.allclose(np.diff(run.pads[-1]), UI * (1 + ppm * 1e-6), rtol=0, atol=1e-17)


@pytest.mark.parametrize("amplitude", [0.2, 0.4])
def test_sinusoidal_jitter_moves_the_pad_times(lib, centre, amplitude):
    run = Run(lib, [centre] * 60, jitter=(amplitude, 5e6))
    pads = np.array([pad for group in run.pads[LATENCY:] for pad in group])
    residual = pads - np.round((pads - pads[0]) / UI) * UI
    assert abs(np.ptp(residual) - amplitude * UI) < 0.02 * amplitude * UI


def test_each_group_starts_at_the_rising_edge_of_its_cycle(lib, centre):
    gaps = []
    for seed in range(16):
        run = Run(lib, [centre] * (LATENCY + 3), seed=seed)
        # the group sampled in cycle 1 reaches the logic at call 1 + LATENCY
        gaps.append(run.times[1] - run.pads[1 + LATENCY][0])
    assert np.ptp(gaps) < UI


@pytest.mark.parametrize("offset", [0, 64])
def test_kept_edges_sit_between_their_bits(lib, centre, offset):
    run = Run(lib, [centre + offset] * 40)
    checked = 0
    for group, edges in zip(run.bits[LATENCY:], run.edges[LATENCY:]):
        for j, position in enumerate(KEPT):
            if group[position] == group[position + 1]:
                assert edges[j] == group[position]
                checked += 1
    assert checked > 100


def test_pattern_zero_never_moves(lib, centre):
    run = Run(lib, [centre] * 30, pattern=0)
    assert all(bit == 0 for group in run.bits for bit in group)
    assert all(edge == 0 for group in run.edges for edge in group)


def prbs31(count):
    state = 0x7FFFFFFF
    bits = []
    for _ in range(count):
        feedback = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | feedback) & 0x7FFFFFFF
        bits.append(feedback)
    return bits


@pytest.mark.parametrize("pattern", [7, 31])
def test_schedule_trains_aligns_then_sends_the_payload(lib, centre, pattern):
    train, align = 4, 3
    run = Run(lib, [centre] * 26, pattern=pattern, train=train, align=align)
    bits, first_pad = run.stream(LATENCY), run.pads[LATENCY][0]
    first = math.floor((first_pad - 9e-11 - 2e-10) / UI)
    alignment = prbs7(128)
    sent = prbs7(128 * train) + alignment * align + (prbs7(600) if pattern == 7 else prbs31(600))
    sent = [0] * max(0, -first) + sent[max(0, first):]
    assert bits[:len(sent)] == sent[:len(bits)]
    assert len(bits) > 128 * (train + align) + 200


def stepped_pad_times(lib, centre, step_edge, cycles=24, split=True):
    """Pad times of each delivered group, with the data code half a turn on from step_edge on.

    The model takes a move of 64 codes as 64 down, so every moved sample takes the bit before.

    split drives the codes in the logic bench's order, after the edge that they start from;
    otherwise each edge's codes reach model_cycle one edge late, as they once did.
    """
    assert lib.model_open(str(PARAMS).encode()) == 0
    lib.model_configure(1, 0.0, 0.0, 0.0, 4, 3)
    lib.model_restart(3)
    data = (ctypes.c_uint32 * 2)()
    edges = (ctypes.c_uint32 * 1)()
    code = [centre if n < step_edge else centre + 64 for n in range(cycles)]
    pads = []
    if split:
        lib.model_codes(*code_word(code[0]), *code_word(code[0] + 32))
    for n in range(cycles):
        if split:
            lib.model_edge(data, edges)
            lib.model_codes(*code_word(code[n]), *code_word(code[n] + 32))
        else:
            late = code[max(n - 1, 0)]
            lib.model_cycle(*code_word(late), *code_word(late + 32), data, edges)
        pads.append([lib.model_pad_time(0, i) for i in range(64)])
    return np.array(pads)


@pytest.mark.parametrize("step_edge", [8, 9])
def test_code_step_moves_the_group_that_starts_after_its_edge(lib, centre, step_edge):
    held = stepped_pad_times(lib, centre, 10 ** 6)
    moved = stepped_pad_times(lib, centre, step_edge)
    shift = moved - held
    # the group delivered at edge n was sampled in cycle n - LATENCY
    sampled = step_edge + LATENCY
    assert np.all(np.isnan(held[:LATENCY])) and np.all(np.isfinite(held[LATENCY:]))
    assert np.all(shift[LATENCY:sampled] == 0)
    # cycle step_edge began clock_path before the edge, so its first sample keeps the old code
    assert shift[sampled][0] == 0 and np.any(shift[sampled] != 0)
    assert np.allclose(shift[sampled + 1:sampled + 4], -UI, rtol=0, atol=1e-15)


def test_codes_one_edge_late_miss_the_first_sample_of_the_next_group(lib, centre):
    held = stepped_pad_times(lib, centre, 10 ** 6, split=False)
    late = stepped_pad_times(lib, centre, 8, split=False) - held
    assert np.all(late[LATENCY:9 + LATENCY] == 0)
    assert late[9 + LATENCY][0] == 0 and np.allclose(late[10 + LATENCY], -UI, rtol=0, atol=1e-15)


def test_an_edge_without_codes_fails(lib, capfd):
    assert lib.model_open(str(PARAMS).encode()) == 0
    lib.model_restart(1)
    data = (ctypes.c_uint32 * 2)(7, 7)
    edges = (ctypes.c_uint32 * 1)(7)
    lib.model_edge(data, edges)
    capfd.readouterr()
    lib.model_edge(data, edges)
    assert "no codes were given since the restart" in capfd.readouterr().err
    assert list(data) == [0, 0] and edges[0] == 0


# code inputs

def test_legal_turns_count_no_fault(lib):
    for move in (128, -128):
        run = Run(lib, legal_path(5, move, 50), legal_path(37, move, 50))
        assert run.faults == 0
    assert Run(lib, legal_path(5, 128, 50), [37 + 4 * n for n in range(50)]).faults > 0


@pytest.mark.parametrize("sequence, faults", [
    ([(0, 10), (0, 14)], 0),
    ([(0, 10), (0, 15)], 1),
    ([(0, 15), (0, 10)], 1),
    ([(0, 10), (0, 6)], 0),
    ([(0, 30), (1, 30)], 1),
    ([(0, 32), (1, 32)], 0),
    ([(0, 30), (1, 32)], 1),
    ([(1, 0), (2, 0)], 0),
    ([(2, 0), (1, 0)], 0),
    ([(1, 2), (2, 2)], 1),
    ([(0, 0), (2, 0)], 1),
])
def test_code_updates_are_judged(lib, sequence, faults):
    run = Run(lib, sequence, [(1, 32)] * len(sequence))
    assert run.faults == faults


def test_broken_thermometer_is_a_fault(lib):
    assert lib.model_open(str(PARAMS).encode()) == 0
    lib.model_restart(1)
    data = (ctypes.c_uint32 * 2)()
    edges = (ctypes.c_uint32 * 1)()
    lib.model_cycle(0, WORDS(0b1011), 1, WORDS(0xFFFFFFFF), data, edges)
    assert lib.model_code_faults() == 1
    lib.model_cycle(0, WORDS(0b0111), 1, WORDS(0xFFFFFFFF), data, edges)
    assert lib.model_code_faults() == 1
    lib.model_cycle(5, WORDS(0b0111), 1, WORDS(0xFFFFFFFF), data, edges)
    assert lib.model_code_faults() == 2



def code_tuple(code):
    quadrant, step = divmod(code % 128, 32)
    return quadrant, step if quadrant % 2 == 0 else 32 - step


def faults_across_restart(lib, before, after):
    """Data codes before and after a restart of the link in one open model, the edge code held.

    A code is (quadrant, weight), or (quad, bits) as raw inputs when it is a list."""
    assert lib.model_open(str(PARAMS).encode()) == 0
    lib.model_configure(1, 0.0, 0.0, 0.0, 4, 3)
    data = (ctypes.c_uint32 * 2)()
    edges = (ctypes.c_uint32 * 1)()
    for seed, path in ((3, before), (4, after)):
        lib.model_restart(seed)
        for code in path:
            quad, weight = (code[0], WORDS(code[1])) if isinstance(code, list) else word(*code)
            lib.model_cycle(quad, weight, *word(1, 32), data, edges)
    return lib.model_code_faults()


@pytest.mark.parametrize("start, target", [(0, 92), (92, 0), (10, 74), (74, 10)])
def test_a_load_across_a_restart_is_judged(lib, start, target):
    held = [code_tuple(start)] * 6
    move = (target - start + 64) % 128 - 64
    walk = legal_path(start, move, 24)
    assert path_code(*walk[-1]) == target
    assert faults_across_restart(lib, held, walk) == 0
    assert faults_across_restart(lib, held, [code_tuple(target)] * 6) == 1
    assert faults_across_restart(lib, held, held[:2] + [code_tuple(target)] * 4) == 1


def test_a_garbled_code_after_a_restart_is_a_fault(lib):
    held = [code_tuple(3)] * 4
    assert faults_across_restart(lib, held, [[0, 0b0111]]) == 0
    assert faults_across_restart(lib, held, [[0, 0b1011]]) == 1
    assert faults_across_restart(lib, held, [[5, 0b0111]]) == 1


# IBIS-AMI

def ami_init(root, params_file, sample_interval, impulse, boosts=(5, 5), code=40):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    model = AMIModel(str(AMI_LIBRARY))
    initializer = AMIModelInitializer(
        {"root_name": root, "params_file": str(params_file), "boost1": boosts[0], "boost2": boosts[1],
         "data_code": code},
        channel_response=(ctypes.c_double * impulse.size)(*impulse), row_size=impulse.size, num_aggressors=0,
        sample_interval=ctypes.c_double(sample_interval), bit_time=ctypes.c_double(UI))
    model.initialize(initializer)
    return model


def test_ami_init_and_getwave_on_a_step(lib):
    dt = UI / 16
    impulse = np.zeros(512)
    impulse[10] = 1 / dt
    model = ami_init("vicinal_rx", PARAMS, dt, impulse)
    assert b"corner tt" in model.msg
    response = np.array(model.initOut)
    assert np.all(np.isfinite(response))
    assert abs(response.sum() * dt - 1.0) < 1e-3

    wave = np.concatenate([np.full(200, -0.2), np.full(1400, 0.2)])
    out, clocks, _ = model.getWave(wave, bits_per_call=32)
    assert np.all(np.isfinite(out))
    settled = 0.5 * math.tanh(0.5 * math.tanh(0.2 / 0.5) / 0.5)
    assert abs(out[-1] - settled) < 1e-6
    assert abs(out[0] + settled) < 1e-6
    assert out.max() > 1.5 * settled
    assert np.argmax(out) > 200
    # pyibis-ami keeps each call's whole clock buffer, so read the first call's up to its end mark
    first_call = clocks[:list(clocks).index(-1)]
    first = 1e-10 + 20e-12 + 40 * 125e-12 / 128 + 2e-12 - UI / 2
    assert abs(first_call[0] - first) < 1e-15
    assert len(first_call) > 20
    assert np.allclose(np.diff(first_call), UI, atol=1e-15)


def test_ami_applies_the_stage_delays(lib, tmp_path):
    dt = UI / 16
    params = read_params()
    shifted = dict(params)
    for stage in (1, 2):
        for code in range(8):
            key = f"ctle{stage}_code{code}"
            shifted[key] = params[key][:4] + [repr(2 * dt)]
            params[key] = params[key][:4] + ["0"]
    plain_path = write_params(tmp_path / "plain.txt", params)
    shifted_path = write_params(tmp_path / "shifted.txt", shifted)
    impulse = np.zeros(256)
    impulse[10] = 1 / dt
    wave = np.where(np.array(prbs7(60)).repeat(16) > 0, 0.3, -0.3)
    responses, outputs = [], []
    for path in (plain_path, shifted_path):
        model = ami_init("vicinal_rx", path, dt, impulse)
        responses.append(np.array(model.initOut))
        outputs.append(model.getWave(wave, bits_per_call=8)[0])
    assert np.max(np.abs(responses[1][4:] - responses[0][:-4])) < 1e-9 * np.max(np.abs(responses[0]))
    assert np.max(np.abs(outputs[1][4:] - outputs[0][:-4])) < 1e-12
    assert np.max(np.abs(outputs[1] - outputs[0])) > 0.1


def test_ami_getwave_does_not_depend_on_the_block_size(lib):
    dt = UI / 10
    impulse = np.zeros(300)
    impulse[5] = 1 / dt
    wave = np.where(np.array(prbs7(150)).repeat(10) > 0, 0.3, -0.3)
    outputs = []
    for bits_per_call in (3, 32):
        model = ami_init("vicinal_rx", PARAMS, dt, impulse)
        out, _, _ = model.getWave(wave, bits_per_call=bits_per_call)
        outputs.append(out)
    assert np.max(np.abs(outputs[0] - outputs[1])) < 1e-12
    assert np.ptp(outputs[0]) > 0.3


def test_ami_init_fails_on_a_bad_parameter_file(lib, tmp_path):
    library = ctypes.CDLL(str(AMI_LIBRARY))
    library.AMI_Init.restype = ctypes.c_long
    library.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                 ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                                 ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    library.AMI_Close.argtypes = [ctypes.c_void_p]
    impulse = (ctypes.c_double * 64)()
    for params, expected in ((PARAMS, 1), (tmp_path / "absent.txt", 0)):
        text = f'(vicinal_rx (params_file "{params}")(boost1 5)(boost2 5)(data_code 40))'.encode()
        out, memory, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
        status = library.AMI_Init(impulse, 64, 0, UI / 16, UI, text, ctypes.byref(out), ctypes.byref(memory),
                                  ctypes.byref(msg))
        assert status == expected
        assert (b"cannot open" in msg.value) == (expected == 0)
        library.AMI_Close(memory)


def test_ibis_file_parses():
    from pyibisami.ibis.file import IBISModel

    ibis = IBISModel(str(ROOT / "model" / "vicinal_rx.ibs"))
    assert "vicinal_rx" in ibis.model_dict["models"]
    assert ibis.model_dict["models"]["vicinal_rx"].mtype == "Input"


def test_ami_file_drives_the_model(lib):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ami.parser import AMIParamConfigurator

    configurator = AMIParamConfigurator((ROOT / "model" / "vicinal_rx.ami").read_text())
    assert not configurator.ami_parsing_errors
    values = dict(configurator.input_ami_params, params_file=str(PARAMS))
    assert values["root_name"] == "vicinal_rx" and values["boost1"] == 4
    dt = UI / 16
    impulse = np.zeros(128)
    impulse[4] = 1 / dt
    model = AMIModel(str(AMI_LIBRARY))
    model.initialize(AMIModelInitializer(
        values, channel_response=(ctypes.c_double * 128)(*impulse), row_size=128, num_aggressors=0,
        sample_interval=ctypes.c_double(dt), bit_time=ctypes.c_double(UI)))
    assert b"boosts 4 and 4" in model.msg


def test_generated_files_are_in_step(tmp_path):
    from pyibisami.ami.config import mk_model

    sys.path.insert(0, str(ROOT / "model"))
    try:
        import vicinal_rx
    finally:
        sys.path.pop(0)
    shutil.copy(ROOT / "model" / "vicinal_rx.cpp.em", tmp_path)
    mk_model(vicinal_rx.ibis_params, vicinal_rx.ami_params, vicinal_rx.NAME, vicinal_rx.DESCRIPTION,
             out_dir=str(tmp_path))
    # the .ibs comes from the ibis bench runs through vicinal_ibis.py, and tests/test_ibis.py checks it
    for suffix in (".cpp", ".ami"):
        fresh = [line for line in (tmp_path / ("vicinal_rx" + suffix)).read_text().splitlines()
                 if not line.startswith("[Date]")]
        kept = [line for line in (ROOT / "model" / ("vicinal_rx" + suffix)).read_text().splitlines()
                if not line.startswith("[Date]")]
        assert fresh == kept, suffix
