import numpy as np
import pytest

from vicinal import budget, modelbench, pimismatch

PERIOD = 125e-12


def linear_params(aperture=-5e-12, fall_shift=0.0):
    codes = np.arange(128)
    rise = codes * PERIOD / 128
    return {"clock_period": PERIOD, "clock_start": 100e-12, "aperture": aperture,
            "clock_rise": list(rise), "clock_fall": list((rise + PERIOD / 2 + fall_shift) % PERIOD)}


def test_data_instants_are_half_periods_apart_from_the_code_and_aperture():
    instants = modelbench.data_instants(linear_params(), 64, 1e-9, 2e-9)
    assert np.allclose(np.diff(instants), PERIOD / 2)
    # code 64 is half a period after code 0, and the aperture moves every instant
    expected = 100e-12 + 64 * PERIOD / 128 - 5e-12
    assert np.min(np.abs((instants - expected) % (PERIOD / 2))) < 1e-15


def test_data_instants_move_later_with_the_code():
    early = modelbench.data_instants(linear_params(), 10, 1e-9, 2e-9)[0]
    late = modelbench.data_instants(linear_params(), 18, 1e-9, 2e-9)[0]
    assert abs((late - early) - 8 * PERIOD / 128) < 1e-15


def test_data_instants_reject_a_code_out_of_range():
    with pytest.raises(ValueError):
        modelbench.data_instants(linear_params(), 128, 1e-9, 2e-9)


def test_inl_of_a_linear_table_is_zero_and_a_bump_shows():
    table = np.arange(128) * PERIOD / 128
    assert np.max(np.abs(modelbench.inl_deg(table, PERIOD))) < 1e-9
    bumped = table.copy()
    bumped[40] += PERIOD / 360 * 4
    inl = modelbench.inl_deg(bumped, PERIOD)
    assert abs(inl[40] - inl[39] - 4) < 1e-6


def test_inl_garbled_table_fails():
    with pytest.raises(ValueError):
        modelbench.inl_deg([0.0] * 100, PERIOD)
    with pytest.raises(ValueError):
        modelbench.inl_deg([float("nan")] * 128, PERIOD)


def test_crossing_slew_of_a_sine():
    time_axis = np.arange(0, 1e-9, 1e-13)
    amplitude, frequency = 0.3, 4e9
    values = amplitude * np.sin(2 * np.pi * frequency * time_axis)
    assert abs(modelbench.crossing_slew(time_axis, values) / (2 * np.pi * frequency * amplitude) - 1) < 1e-3


def flat_pair(data_code=None, data_value=0.0, edge_code=None, edge_value=0.0):
    data, edge = np.zeros(128), np.zeros(128)
    if data_code is not None:
        data[data_code] = data_value
    if edge_code is not None:
        edge[edge_code] = edge_value
    return pimismatch.Mismatch(3, 7, data, edge)


def one_ui_pulse():
    time_axis = np.arange(0, 200e-12, 0.1e-12)
    return time_axis, np.where((time_axis > 50e-12) & (time_axis < 112.5e-12), 1.0, 0.0)


def test_jitter_terms_dcd_and_dither():
    params = linear_params(fall_shift=2e-12)
    params["noise_rms"] = 1e-3
    time_axis, pulse = one_ui_pulse()
    terms = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, flat_pair())
    assert abs(terms["dcd"] - 2.0) < 1e-6
    assert abs(terms["cdr_dither"] - 3 * 125 / 128) < 1e-9
    assert abs(terms["noise"] - 0.1) < 1e-9
    assert abs(terms["pi_step"] - 125 / 128) < 1e-6
    assert terms["pi_inl_difference"] == pytest.approx(0.0, abs=1e-9)


def test_pi_step_takes_a_step_back():
    params = linear_params()
    params["noise_rms"] = 1e-3
    rise = np.asarray(params["clock_rise"])
    rise[40] -= 3e-12
    params["clock_rise"] = list(rise)
    time_axis, pulse = one_ui_pulse()
    back = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, flat_pair())
    # 39 to 40 steps back by 3 - 125/128 ps, 40 to 41 forward by 3 + 125/128 ps
    assert back["pi_step"] == pytest.approx(3 + 125 / 128, rel=1e-6)
    rise[40] += 6e-12
    params["clock_rise"] = list(rise)
    forward = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, flat_pair())
    assert forward["pi_step"] == pytest.approx(3 + 125 / 128, rel=1e-6)


def test_folded_clock_widens_the_budget():
    params = linear_params()
    params["noise_rms"] = 1e-3
    rise = np.asarray(params["clock_rise"])
    codes = np.arange(128)
    odd = (codes // 32) % 2 == 1
    rise[odd] = ((codes[odd] + 64) % 128) * PERIOD / 128
    params["clock_rise"] = list(rise)
    time_axis, pulse = one_ui_pulse()
    terms = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, flat_pair())
    # half a period back at each quadrant change
    assert terms["pi_step"] == pytest.approx(125 * (0.5 - 1 / 128), rel=1e-6)
    assert terms["pi_inl_difference"] > 62.5


def test_jitter_terms_take_the_edge_deviation_32_codes_above():
    params = linear_params()
    params["noise_rms"] = 1e-3
    time_axis, pulse = one_ui_pulse()
    pair = flat_pair(40, 10.0, 72, -10.0)
    measured = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, pair)
    assert measured["pi_inl_difference"] == pytest.approx(20 / 360 * 125, rel=1e-6)
    # swapped, the two deviations sit 64 codes apart
    swapped = pimismatch.Mismatch(7, 3, pair.edge_deviation_deg, pair.data_deviation_deg)
    measured = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, swapped)
    assert measured["pi_inl_difference"] == pytest.approx(10 / 360 * 125, rel=1e-6)


def test_parse_logic_reads_figures_and_cases():
    text = "case train      pass state=4\ncase silence    FAIL state=5\ntrain_data_code = 38\ncases = 2\nfailures = 1\n"
    figures, outcomes = modelbench.parse_logic(text)
    assert figures["train_data_code"] == 38 and outcomes == {"train": True, "silence": False}


@pytest.mark.parametrize("text", [
    "case train pass\n",
    "case train maybe\ncases = 1\nfailures = 0\n",
    "case train pass\ncases = 2\nfailures = 0\n",
    "case train pass\ncases = one\nfailures = 0\n",
])
def test_parse_logic_garbled_fails(text):
    with pytest.raises(ValueError):
        modelbench.parse_logic(text)


def test_missing_library_and_bench_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelbench.library(tmp_path / "none.so")
    with pytest.raises(FileNotFoundError):
        modelbench.run_logic(tmp_path / "params.txt", ["train"], tmp_path, binary=tmp_path / "none")


def test_eye_height_at_bit_centres_of_a_clean_nrz_wave():
    from vicinal import prbs
    bits = prbs.prbs7(254)
    ui = 62.5e-12
    time_axis = np.arange(0, len(bits) * ui, 0.5e-12)
    levels = np.array([0.3 if bit else -0.2 for bit in bits])
    values = levels[np.minimum((time_axis / ui).astype(int), len(bits) - 1)]
    instants = (np.arange(len(bits) - 1) + 0.5) * ui
    assert abs(modelbench.eye_height_at(time_axis, values, instants, bits[:127]) - 0.5) < 1e-9


def test_folded_terms_leave_out_isi_dither_and_noise():
    params = linear_params(fall_shift=2e-12)
    params["noise_rms"] = 5e-3
    time_axis, pulse = one_ui_pulse()
    # a post-cursor of a fifth, so the trained budget carries residual ISI
    pulse = pulse + 0.2 * np.roll(pulse, int(round(62.5e-12 / 0.1e-12)))
    trained = modelbench.jitter_terms(params, (time_axis, pulse), 3, 1e10, flat_pair())
    folded = modelbench.folded_terms(params, flat_pair())
    assert folded["cdr_dither"] == 0 and folded["noise"] == 0 and folded["residual_isi"] == 0
    assert trained["noise"] > 0 and trained["cdr_dither"] > 0 and trained["residual_isi"] > 0
    assert set(folded) == set(trained)
    for name in ("pi_step", "pi_inl_difference", "dcd", "random"):
        assert folded[name] == pytest.approx(trained[name])
    assert budget.jitter_budget(folded).eye_width_ui > budget.jitter_budget(trained).eye_width_ui