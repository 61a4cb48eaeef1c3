import copy

import numpy as np
import pytest

from vicinal import fit, params

PERIOD = params.CLOCK_PERIOD
FREQUENCY = np.logspace(7, np.log10(40e9), 121)
TIME = np.arange(3000) * 1e-12
CODES = list(range(0, 128, 4))


def stage_truth(stage, code):
    zero = 4e9 * 1.4 ** (3 - code)
    return fit.StageFit(3 * zero / 20e9 * stage, zero, 20e9 + 1e9 * code, 40e9, 5e-12 * stage, 0.0, 0.0)


def clock_times(codes, start):
    return (start + np.asarray(codes) * PERIOD / 128) % PERIOD


def characterisation():
    vin = np.linspace(-0.8, 0.8, 41)
    return {
        "corner": "tt",
        "channel": {"dt": 1e-12, "v0": -0.2, "step": 0.4 * (1 - np.exp(-TIME / 40e-12))},
        "pad_delay": 412e-12,
        "ctle_ac": {stage: {code: (FREQUENCY, fit.response(stage_truth(stage, code), FREQUENCY))
                            for code in range(8)} for stage in (1, 2)},
        "ctle_dc": {1: (vin, 0.46 * np.tanh(2.5 * vin / 0.46)), 2: (vin, 0.40 * np.tanh(1.8 * vin / 0.40))},
        "clock": {"codes": CODES, "rise": clock_times(CODES, 90e-12), "fall": clock_times(CODES, 27.5e-12)},
        "aperture": 6e-12,
        "noise_rms": 1.5e-3,
        "delays": {"sampler": 30e-12, "dmx12": 40e-12, "div2": 25e-12},
        "power": {"ctle": 15e-3},
    }


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("params") / "tt.params"
    values = params.write(characterisation(), 3, 4, path, sampler_offset=10e-3)
    return path, values


def test_round_trip(written):
    path, values = written
    back = params.read(path)
    assert set(back) == set(values)
    for key, value in values.items():
        if isinstance(value, np.ndarray):
            assert np.array_equal(back[key], value), key
        else:
            assert back[key] == value, key


def test_file_begins_with_a_generated_comment(written):
    path, _ = written
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "generated" in first and "params" in first


def test_ctle_fits_and_transfers_reach_the_file(written):
    _, values = written
    for stage in (1, 2):
        for code in range(8):
            truth = stage_truth(stage, code)
            assert values[f"ctle{stage}_code{code}"] == pytest.approx(
                (truth.gain, truth.zero_hz, truth.pole1_hz, truth.pole2_hz, truth.delay_s), rel=0.01)
    vin = np.linspace(-0.8, 0.8, 41)
    for stage, limit, gain in ((1, 0.46, 2.5), (2, 0.40, 1.8)):
        table = values[f"ctle{stage}_transfer"]
        assert table.shape == (41, 2)
        assert table[:, 0] == pytest.approx(gain * vin, rel=2e-3)
        assert table[:, 1] == pytest.approx(limit * np.tanh(gain * vin / limit), abs=1e-12)


def test_older_file_with_a_tanh_limit_reads(written, tmp_path):
    path, _ = written
    text = path.read_text()
    for stage in (1, 2):
        text = edited(text, f"ctle{stage}_transfer", f"ctle{stage}_limit 0.4{stage}")
    older = tmp_path / "older.params"
    older.write_text(text)
    values = params.read(older)
    assert values["ctle1_limit"] == 0.41 and values["ctle2_limit"] == 0.42
    assert "ctle1_transfer" not in values


def test_fixed_and_copied_values(written):
    _, values = written
    assert values["corner"] == "tt"
    assert values["ui"] == 6.25e-11 and values["clock_period"] == 1.25e-10
    assert values["tx_start"] == 2e-10 and values["clock_start"] == 1e-10
    assert values["channel_step"].size == 3000
    assert values["pad_delay"] == 412e-12
    assert values["sampler_offset"] == 10e-3
    assert (values["boost1"], values["boost2"]) == (3, 4)


def test_latencies_planned_when_not_measured(written):
    _, values = written
    assert values["cml_latency"] == pytest.approx(2e-9)
    assert values["cmos_latency"] == pytest.approx(4.5e-9)
    assert values["clock_path"] == pytest.approx(3 * 25e-12 + 0.3e-9)
    assert values["planned"] == ["cml_latency", "cmos_latency", "clock_path"]


def test_measured_latencies_replace_the_planned_ones():
    terms, listed = params.latencies({"div2": 20e-12, "cml_latency": 1.7e-9, "c2c_clk": 0.25e-9})
    assert terms == pytest.approx({"cml_latency": 1.7e-9, "cmos_latency": 4.5e-9, "clock_path": 0.31e-9})
    assert listed == ["cmos_latency"]


@pytest.mark.parametrize("delays", [
    {"sampler": 30e-12},
    {"div2": 25e-12, "divider": 25e-12},
    {"div2": -25e-12},
    {"div2": float("nan")},
    {"div2": "25p"},
    [25e-12],
])
def test_garbled_delays_raise(delays):
    with pytest.raises(ValueError):
        params.latencies(delays)


def test_clock_phase_interpolated_across_the_wrap():
    codes = list(range(2, 128, 4))
    times = clock_times(codes, 90e-12)
    full = params.clock_phases(codes, times)
    assert full.size == 128
    expected = clock_times(range(128), 90e-12)
    assert np.allclose(full, expected, atol=1e-18)
    # codes 0 and 1 and codes 127 lie beyond the measured ones and cross the period
    assert full[127] == pytest.approx(expected[127]) and full[0] == pytest.approx(expected[0])


def test_clock_phase_keeps_the_measured_codes_and_bends_between():
    times = clock_times(CODES, 10e-12) + 2e-12 * np.sin(2 * np.pi * np.asarray(CODES) / 128)
    full = params.clock_phases(CODES, times)
    assert np.allclose(full[CODES], times % PERIOD, atol=1e-18)
    assert full[2] == pytest.approx(0.5 * (times[0] + times[1]))
    last = 10e-12 + 124 * PERIOD / 128 + 2e-12 * np.sin(2 * np.pi * 124 / 128)
    assert full[126] == pytest.approx((0.5 * (last + 10e-12 + PERIOD)) % PERIOD)


def test_clock_phase_keeps_a_small_step_back():
    times = clock_times(CODES, 10e-12)
    times[5] = times[6] + 1e-12
    full = params.clock_phases(CODES, times)
    assert full[CODES[5]] == pytest.approx(times[5]) and full[CODES[6]] == pytest.approx(times[6])


def folded_times(codes, start):
    """Quadrants 1 and 3 exchanged, as with the quadrant-select lines crossed."""
    return np.asarray([clock_times([(code + 64) % 128 if (code // 32) % 2 else code], start)[0] for code in codes])


@pytest.mark.parametrize("times, turns", [
    (clock_times(CODES, 10e-12), 1),
    (clock_times(CODES, 10e-12)[::-1], -1),
    ((10e-12 + np.asarray(CODES) * 2 * PERIOD / 128) % PERIOD, 2),
    (folded_times(CODES, 10e-12), -1),
])
def test_clock_turns_counted(times, turns):
    assert params.clock_turns(CODES, times)[1] == turns


def test_folded_clock_kept_as_measured():
    codes = sorted(set(CODES) | {31, 32, 33, 63, 64, 65, 95, 96, 97, 127})
    times = folded_times(codes, 10e-12)
    full = params.clock_phases(codes, times)
    assert np.allclose(full[codes], times, atol=1e-18)
    # the code after 31 sits in the far quadrant, half a period round
    assert (full[32] - full[31]) % PERIOD == pytest.approx(PERIOD / 2 + PERIOD / 128)
    # a reversed clock keeps its codes too
    backwards = clock_times(CODES, 10e-12)[::-1]
    assert np.allclose(params.clock_phases(CODES, backwards)[CODES], backwards, atol=1e-18)


@pytest.mark.parametrize("codes, times", [
    (CODES[::-1], clock_times(CODES, 0.0)),
    (CODES, clock_times(CODES, 0.0)[:-1]),
    (CODES, np.full(len(CODES), np.nan)),
    (CODES + [128], clock_times(CODES + [128], 0.0)),
    (CODES, clock_times(CODES, 0.0) + PERIOD),
])
def test_garbled_clock_raises(codes, times):
    with pytest.raises(ValueError):
        params.clock_phases(codes, times)


def garble(measured, path, value):
    target = measured
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return measured


@pytest.mark.parametrize("path, value", [
    (("ctle_ac", 2, 5), None),
    (("ctle_dc", 1), None),
    (("channel", "step"), np.full(3000, np.nan)),
    (("channel", "step"), np.zeros(1000)),
    (("clock", "rise"), None),
    (("noise_rms",), -1e-3),
    (("aperture",), "6p"),
    (("corner",), "t t"),
    (("delays", "div2"), None),
])
def test_garbled_characterisation_raises(tmp_path, path, value):
    measured = garble(copy.deepcopy(characterisation()), path, value)
    target = tmp_path / "bad.params"
    with pytest.raises(ValueError):
        params.write(measured, 3, 4, target, sampler_offset=10e-3)
    assert not target.exists()


@pytest.mark.parametrize("boost1, boost2, offset", [(8, 3, 10e-3), (3, -1, 10e-3), (3.0, 3, 10e-3),
                                                    (3, 3, float("nan")), (3, 3, "10m")])
def test_garbled_arguments_raise(tmp_path, boost1, boost2, offset):
    with pytest.raises(ValueError):
        params.write(characterisation(), boost1, boost2, tmp_path / "bad.params", sampler_offset=offset)


def edited(text, key, replacement):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[0] == key)
    if replacement is None:
        del lines[index]
    else:
        lines[index] = replacement
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key, replacement", [
    ("aperture", None),
    ("ctle2_code7", None),
    ("planned", None),
    ("aperture", "aperture 6e-12\nbandwidth 1e10"),
    ("aperture", "aperture 6e-12\naperture 6e-12"),
    ("noise_rms", "noise_rms 1.5m"),
    ("noise_rms", "noise_rms nan"),
    ("noise_rms", "noise_rms 1e-3 2e-3"),
    ("noise_rms", "noise_rms"),
    ("ctle1_code3", "ctle1_code3 1.0 4e9 2e10 4e10"),
    ("ctle1_code3", "ctle1_code3 1.0 4e9 2e10 4e10 -1e-12"),
    ("ctle1_code3", "ctle1_code3 1.0 -4e9 2e10 4e10 1e-12"),
    ("clock_rise", "clock_rise " + " ".join(["1e-11"] * 127)),
    ("clock_fall", "clock_fall " + " ".join(["1e-11"] * 129)),
    ("clock_fall", "clock_fall " + " ".join(["2e-10"] * 128)),
    ("boost1", "boost1 8"),
    ("boost1", "boost1 3.5"),
    ("planned", "planned cml_latency sampler"),
    ("planned", "planned cml_latency cml_latency"),
    ("corner", "corner tt ss"),
    ("channel_step", "channel_step 0.1 0.2 0.3"),
    ("ctle1_transfer", None),
    ("ctle1_transfer", "ctle1_transfer -0.5 -0.4 -0.2 -0.2 0 0 0.2 0.2 0.5"),
    ("ctle1_transfer", "ctle1_transfer -0.5 -0.4 -0.2 -0.2 0 0 0.2 0.2"),
    ("ctle1_transfer", "ctle1_transfer 0.1 0.1 0.2 0.2 0.3 0.3 0.4 0.35 0.5 0.4"),
    ("ctle1_transfer", "ctle1_transfer -0.5 -0.4 0 0 -0.2 -0.2 0.2 0.2 0.5 0.4"),
    ("ctle1_transfer", "ctle1_transfer -0.5 -0.4 -0.2 -0.2 0 0 0.2 0.2 0.5 0.1"),
    ("ctle1_transfer", "ctle1_transfer -0.5 -0.4 -0.2 -0.2 0 0 0.2 0.2 0.5 nan"),
    ("ctle2_transfer", "ctle2_transfer -0.5 -0.4 -0.2 -0.2 0 0 0.2 0.2 0.5 0.4\nctle2_limit 0.4"),
    ("ctle2_transfer", "ctle2_limit -0.4"),
])
def test_garbled_file_raises(written, tmp_path, key, replacement):
    path, _ = written
    bad = tmp_path / "bad.params"
    bad.write_text(edited(path.read_text(), key, replacement))
    with pytest.raises(ValueError):
        params.read(bad)


def test_comments_and_blank_lines_are_ignored(written, tmp_path):
    path, values = written
    text = path.read_text().replace("\naperture", "\n\n# the sampler\naperture")
    copy_path = tmp_path / "commented.params"
    copy_path.write_text(text)
    assert params.read(copy_path)["aperture"] == values["aperture"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        params.read(tmp_path / "absent.params")
