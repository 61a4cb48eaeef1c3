import math

import numpy as np
import pytest

from vicinal import budget

EDGES = [0.0, 401.0, 799.5, 1201.5, 1600.0, 2000.8]


def terms(**changes):
    values = {"residual_isi": 13.5, "cdr_dither": 3.9, "pi_step": 1.0, "pi_inl_difference": 6.9,
              "dcd": 3.0, "random": 1.0, "noise": 0.5}
    values.update(changes)
    return values


def test_jitter_known_answers():
    assert budget.tie_rms(EDGES, 400.0) == pytest.approx(0.69, abs=0.005)
    assert budget.period_jitter_rms(EDGES, 400.0) == pytest.approx(1.42, abs=0.005)
    assert budget.cycle_to_cycle_rms(EDGES, 400.0) == pytest.approx(3.0, abs=0.005)


def test_tie_is_against_the_nominal_period():
    # a clean clock 1 ps a period slow has a TIE ramp, no period jitter and no cycle-to-cycle jitter
    edges = 401.0 * np.arange(9)
    assert budget.tie_rms(edges, 400.0) == pytest.approx(np.std(np.arange(9)), rel=1e-9)
    assert budget.period_jitter_rms(edges, 400.0) == pytest.approx(0.0, abs=1e-9)
    assert budget.cycle_to_cycle_rms(edges, 400.0) == pytest.approx(0.0, abs=1e-9)


def test_tie_values_and_units_follow_the_input():
    tie = budget.tie(EDGES, 400.0)
    assert tie == pytest.approx(np.array([0, 1.0, -0.5, 1.5, 0, 0.8]) - 2.8 / 6)
    assert budget.tie_rms(np.array(EDGES) * 1e-12, 400e-12) == pytest.approx(0.687e-12, rel=0.01)


@pytest.mark.parametrize("edges, period", [
    ([0.0], 400.0),
    ([], 400.0),
    ([0.0, 401.0, float("nan")], 400.0),
    ([0.0, 401.0, 399.0], 400.0),
    (EDGES, 0.0),
    (EDGES, float("nan")),
    (EDGES, "400"),
])
def test_garbled_edges_raise(edges, period):
    with pytest.raises(ValueError):
        budget.tie_rms(edges, period)
    with pytest.raises(ValueError):
        budget.cycle_to_cycle_rms(edges, period)


def test_noise_as_timing():
    assert budget.noise_timing(2e-3, 4e9) == pytest.approx(0.5e-12)
    assert budget.noise_timing(2e-3, -4e9) == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        budget.noise_timing(2e-3, 0.0)
    with pytest.raises(ValueError):
        budget.noise_timing(-2e-3, 4e9)
    with pytest.raises(ValueError):
        budget.noise_timing(float("nan"), 4e9)


def test_rj_multiplier_at_1e_12():
    assert budget.rj_multiplier() == pytest.approx(14.07, abs=0.005)
    assert budget.rj_multiplier(1e-15) > budget.rj_multiplier()


def test_total_jitter_known_answer():
    result = budget.jitter_budget(terms(residual_isi=40.0, cdr_dither=0.0, pi_step=0.0, pi_inl_difference=0.0,
                                        dcd=0.0, random=1.32, noise=0.0))
    assert result.tj_ps == pytest.approx(58.6, abs=0.05)
    assert result.eye_width_ui == pytest.approx(1 - 58.57 / 62.5, abs=0.001)


def test_dj_adds_linearly_and_rj_in_rss():
    result = budget.jitter_budget(terms())
    assert result.dj_ps == pytest.approx(13.5 + 3.9 + 1.0 + 6.9 + 3.0)
    assert result.rj_ps == pytest.approx(math.sqrt(1.0 + 0.25))
    assert result.tj_ps == pytest.approx(28.3 + budget.rj_multiplier() * math.sqrt(1.25))
    assert [(term.name, term.kind) for term in result.terms] == [
        ("residual_isi", "dj"), ("cdr_dither", "dj"), ("pi_step", "dj"), ("pi_inl_difference", "dj"),
        ("dcd", "dj"), ("random", "rj"), ("noise", "rj")]
    assert result.terms[0].ps == 13.5


def test_rj_terms_do_not_add_linearly():
    one = budget.jitter_budget(terms(random=3.0, noise=4.0))
    assert one.rj_ps == pytest.approx(5.0)
    swapped = budget.jitter_budget(terms(random=4.0, noise=3.0))
    assert swapped.tj_ps == pytest.approx(one.tj_ps)


def test_missing_unknown_negative_or_nan_terms_raise():
    values = terms()
    del values["dcd"]
    with pytest.raises(ValueError):
        budget.jitter_budget(values)
    with pytest.raises(ValueError):
        budget.jitter_budget(terms(crosstalk=1.0))
    with pytest.raises(ValueError):
        budget.jitter_budget(terms(pi_step=-1.0))
    with pytest.raises(ValueError):
        budget.jitter_budget(terms(noise=float("nan")))
    with pytest.raises(ValueError):
        budget.jitter_budget(terms(random="one"))
    with pytest.raises(ValueError):
        budget.jitter_budget(terms(), ui_ps=0.0)


def inl_curves(data_peak, edge_peak, data_code, edge_code):
    data, edge = np.zeros(128), np.zeros(128)
    data[data_code], edge[edge_code] = data_peak, edge_peak
    return data, edge


def test_inl_difference_pairs_the_edge_32_codes_above_the_data():
    # 10 degrees at data code 40 against -10 degrees at edge code 72 is 20 degrees, 6.94 ps
    data, edge = inl_curves(10.0, -10.0, 40, 72)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(20 / 360 * 125)
    data, edge = inl_curves(-10.0, 10.0, 40, 72)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(20 / 360 * 125)
    # edge code 8 is 32 codes below data code 40, which the logic never drives
    data, edge = inl_curves(10.0, -10.0, 40, 8)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(10 / 360 * 125)


def test_inl_difference_wraps_at_the_last_code():
    data, edge = inl_curves(10.0, -10.0, 100, 4)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(20 / 360 * 125)


def test_inl_difference_of_unequal_curves_in_both_orders():
    data, edge = inl_curves(10.0, -4.0, 40, 72)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(14 / 360 * 125)
    # swapped, the two errors sit 64 codes apart and no longer line up
    assert budget.inl_difference_ps(edge, data) == pytest.approx(10 / 360 * 125)
    data, edge = inl_curves(4.0, -10.0, 40, 72)
    assert budget.inl_difference_ps(data, edge) == pytest.approx(14 / 360 * 125)
    assert budget.inl_difference_ps(edge, data) == pytest.approx(10 / 360 * 125)


def test_one_curve_twice_keeps_only_its_own_shape():
    codes = np.arange(128)
    data = 3.0 * np.sin(2 * np.pi * codes / 128)
    # a whole-period sine 32 codes on is a cosine, so the difference spans 2 sqrt(2) times 3 degrees
    assert budget.inl_difference_ps(data, data) == pytest.approx(6 * np.sqrt(2) / 360 * 125, rel=1e-3)


def test_inl_difference_garbage_raises():
    with pytest.raises(ValueError):
        budget.inl_difference_ps(np.zeros(127), np.zeros(128))
    with pytest.raises(ValueError):
        budget.inl_difference_ps(np.zeros(128), np.full(128, np.nan))
    with pytest.raises(ValueError):
        budget.inl_difference_ps(np.zeros(128), ["x"] * 128)
    with pytest.raises(ValueError):
        budget.inl_difference_ps(np.zeros(129), np.zeros(129))


def test_mismatch_pair_adds_each_deviation_to_the_corner_curve():
    # +10 degrees on data code 40 and -10 on edge code 72 over a flat corner curve give 6.94 ps
    data, edge = inl_curves(10.0, -10.0, 40, 72)
    flat = np.zeros(128)
    assert budget.mismatch_inl_difference_ps(flat, data, edge) == pytest.approx(6.944, abs=1e-3)
    # the corner's own curve enters both sides: a bump of 4 at code 40 makes data code 40 read
    # 14 - (-10) and data code 8 read 0 - 4
    corner = np.zeros(128)
    corner[40] = 4.0
    assert budget.mismatch_inl_difference_ps(corner, data, edge) == pytest.approx(28 / 360 * 125)
    # and at code 72 it lifts the edge's -10 to -6 and data code 72 to 4 - 0
    corner = np.zeros(128)
    corner[72] = 4.0
    assert budget.mismatch_inl_difference_ps(corner, data, edge) == pytest.approx(16 / 360 * 125)


def test_mismatch_pair_in_both_orders():
    data, edge = inl_curves(10.0, -4.0, 40, 72)
    flat = np.zeros(128)
    assert budget.mismatch_inl_difference_ps(flat, data, edge) == pytest.approx(14 / 360 * 125)
    assert budget.mismatch_inl_difference_ps(flat, edge, data) == pytest.approx(10 / 360 * 125)


@pytest.mark.parametrize("corner, data, edge", [
    (np.zeros(127), np.zeros(128), np.zeros(128)),
    (np.zeros(128), np.full(128, np.nan), np.zeros(128)),
    (np.zeros(128), np.zeros(128), ["x"] * 128),
    (np.zeros(128), np.zeros(128), None),
])
def test_mismatch_pair_garbage_raises(corner, data, edge):
    with pytest.raises(ValueError):
        budget.mismatch_inl_difference_ps(corner, data, edge)


def test_bathtub_opening_at_1e_12_is_the_budget_eye_width():
    offsets = np.linspace(0, 62.5, 62501)
    ber = budget.bathtub(40.0, 1.32, offsets)
    open_ps = offsets[ber <= 1e-12]
    width = (open_ps[-1] - open_ps[0]) / 62.5
    expected = budget.jitter_budget({"residual_isi": 40.0, "cdr_dither": 0.0, "pi_step": 0.0,
                                     "pi_inl_difference": 0.0, "dcd": 0.0, "random": 1.32,
                                     "noise": 0.0}).eye_width_ui
    assert abs(width - expected) < 1e-3


def test_bathtub_is_symmetric_and_half_at_the_edges():
    offsets = np.array([0.0, 10.0, 52.5, 62.5])
    ber = budget.bathtub(0.0, 1.0, offsets)
    assert abs(ber[0] - 0.5) < 1e-9 and abs(ber[3] - 0.5) < 1e-9
    assert abs(ber[1] - ber[2]) < 1e-18


@pytest.mark.parametrize("dj, rj", [(-1.0, 1.0), (10.0, 0.0), (float("nan"), 1.0)])
def test_bathtub_garbled_input_fails(dj, rj):
    with pytest.raises(ValueError):
        budget.bathtub(dj, rj, [1.0, 2.0])
