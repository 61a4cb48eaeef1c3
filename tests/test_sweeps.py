import math

import numpy as np
import pytest

from vicinal import sweeps

Q_1E12 = 7.0345


def test_spread_reads_the_farther_side_of_the_mean():
    result = sweeps.spread([2.0, 4.0])
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(math.sqrt(2))
    assert result.three_sigma == pytest.approx(3.0 + 3 * math.sqrt(2))
    negative = sweeps.spread([-4.0, -2.0])
    assert negative.mean == pytest.approx(-3.0)
    assert negative.three_sigma == pytest.approx(result.three_sigma)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], ["a", "b"], [[1.0, 2.0]]])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(ValueError):
        sweeps.spread(values)


def test_deck_seed_and_log_offset():
    assert sweeps.deck_seed("title\n.lib x\n.option seed=13 \n.temp 27\n") == 13
    assert sweeps.log_offset("up_mv = 1.0\noffset_mv = -3.543933143e+00\nhysteresis_mv = 2\n") == pytest.approx(-3.5439, abs=1e-4)


@pytest.mark.parametrize("deck", ["title\n.temp 27\n", ".option seed=1\n.option seed=2\n", ".option seed=x\n"])
def test_deck_seed_refuses_a_deck_without_one_seed(deck):
    with pytest.raises(ValueError):
        sweeps.deck_seed(deck)


@pytest.mark.parametrize("log", [
    "",
    "offset_mv = nan\n",
    "offset_mv = 1e3x\n",
    "offset_mv = 1\noffset_mv = 2\n",
    "offset_check = fail, the output did not flip on both ramps\noffset_mv = 1.000000000e+03\n",
])
def test_log_offset_refuses_a_missing_garbled_or_unflipped_run(log):
    with pytest.raises(ValueError):
        sweeps.log_offset(log)


def write_sample(folder, name, seed, log):
    run = folder / "spec" / "sampler" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"sampler\n.option seed={seed}\n")
    if log is not None:
        (run / "run.log").write_text(log)


def test_sampler_samples_sorts_by_seed_and_lists_misses(tmp_path):
    write_sample(tmp_path, "tt_sample_1", 2, "offset_mv = 1.5\n")
    write_sample(tmp_path, "tt_sample_2", 1, "offset_mv = -2.5\n")
    write_sample(tmp_path, "tt_sample_3", 3, None)
    samples, misses = sweeps.sampler_samples(tmp_path)
    assert [(sample.seed, sample.offset_mv) for sample in samples] == [(1, -2.5), (2, 1.5)]
    assert [name for name, _ in misses] == ["tt_sample_3"]


def test_sampler_samples_refuses_an_empty_folder_and_a_shared_seed(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.sampler_samples(tmp_path)
    write_sample(tmp_path, "tt_sample_1", 4, "offset_mv = 1.5\n")
    write_sample(tmp_path, "tt_sample_2", 4, "offset_mv = 1.0\n")
    with pytest.raises(ValueError):
        sweeps.sampler_samples(tmp_path)


def test_gaussian_tail_known_answers():
    assert sweeps.gaussian_tail(Q_1E12) == pytest.approx(1e-12, rel=0.01)
    assert sweeps.gaussian_tail(0.0) == pytest.approx(0.5)
    assert sweeps.gaussian_tail(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-4)


def test_edge_placement_finds_the_centre_across_the_wrap():
    ui = 62.5
    placement = sweeps.edge_placement(np.arange(40) * ui + 10 + np.tile([-1.0, 1.0], 20), ui)
    assert placement.centre == pytest.approx(10.0, abs=1e-6)
    assert placement.span == pytest.approx(2.0)
    wrapped = sweeps.edge_placement(np.arange(40) * ui + np.tile([61.5, 63.5], 20), ui)
    assert min(wrapped.centre, ui - wrapped.centre) == pytest.approx(0.0, abs=1e-6)
    assert wrapped.span == pytest.approx(2.0)


@pytest.mark.parametrize("crossings, ui", [
    (np.arange(8) * 62.5 / 8, 62.5),
    ([1.0], 62.5),
    ([1.0, float("nan")], 62.5),
    ([1.0, 2.0], 0.0),
])
def test_edge_placement_refuses_spread_or_garbled_crossings(crossings, ui):
    with pytest.raises(ValueError):
        sweeps.edge_placement(crossings, ui)


def test_offsets_from_edge():
    assert sweeps.offsets_from_edge([40.0, 5.0, 102.5], 10.0, 62.5) == pytest.approx([30.0, 57.5, 30.0])


def test_log10_tail_known_answers():
    assert 10 ** sweeps.log10_tail(Q_1E12) == pytest.approx(1e-12, rel=0.01)
    assert sweeps.log10_tail(0.0) == pytest.approx(math.log10(0.5))
    # far past the underflow of erfc
    assert sweeps.log10_tail(40.0) == pytest.approx(-349.4, abs=0.1)


def test_bathtub_log10_known_answers():
    ui = 62.5
    rj = ui / 2 / Q_1E12
    # both edges are Q from the centre
    assert 10 ** sweeps.bathtub_log10(0.0, rj, [ui / 2], ui)[0] == pytest.approx(2e-12, rel=0.02)
    # the deterministic part moves each edge in by half of DJ
    assert 10 ** sweeps.bathtub_log10(10.0, rj, [ui / 2], ui)[0] > 1e-9
    near = sweeps.bathtub_log10(0.0, rj, [5.0, ui - 5.0], ui)
    assert near[0] == pytest.approx(near[1])
    assert 10 ** near[0] > 0.1
    offsets = np.linspace(10, 50, 9)
    assert 10 ** sweeps.bathtub_log10(16.4, 2.0, offsets, ui) == pytest.approx(
        sweeps.budget.bathtub(16.4, 2.0, offsets, ui), rel=1e-9)


@pytest.mark.parametrize("dj, rj, offsets", [(-1.0, 1.0, [30.0]), (10.0, 0.0, [30.0]), (10.0, 1.0, [float("nan")]),
                                             (10.0, 1.0, []), ("10", 1.0, [30.0])])
def test_bathtub_log10_refuses_garbled_input(dj, rj, offsets):
    with pytest.raises(ValueError):
        sweeps.bathtub_log10(dj, rj, offsets, 62.5)


def test_voltage_ber_known_answer_without_offset():
    sigma = 0.1 / Q_1E12
    rate = sweeps.voltage_ber([0.1, -0.1, 0.1, -0.1], [1, 0, 1, 0], [0.0] * 4, sigma, 0.0, 0.0)
    assert 10 ** rate.log10_rate == pytest.approx(1e-12, rel=0.02)
    assert rate.least_q == pytest.approx(Q_1E12)
    # random jitter alone through a slope of 1e9 V/s
    rate = sweeps.voltage_ber([0.1, -0.1], [1, 0], [1e9, -1e9], 0.0, sigma / 1e9, 0.0)
    assert 10 ** rate.log10_rate == pytest.approx(1e-12, rel=0.02)


def test_voltage_ber_picks_the_worse_sign_of_offset():
    sigma = 0.01
    # a weak 1 suffers from a raised threshold
    rate = sweeps.voltage_ber([0.05, -0.2], [1, 0], [0.0, 0.0], sigma, 0.0, 0.01)
    assert rate.offset == pytest.approx(0.01)
    assert rate.least_q == pytest.approx(4.0)
    assert 10 ** rate.log10_rate == pytest.approx(sweeps.gaussian_tail(4.0) / 2, rel=1e-6)
    # a weak 0 suffers from a lowered one
    rate = sweeps.voltage_ber([0.2, -0.05], [1, 0], [0.0, 0.0], sigma, 0.0, 0.01)
    assert rate.offset == pytest.approx(-0.01)
    assert 10 ** rate.log10_rate == pytest.approx(sweeps.gaussian_tail(4.0) / 2, rel=1e-6)


@pytest.mark.parametrize("samples, labels, slopes, noise", [
    ([0.1, -0.1], [1, 1], [0.0, 0.0], 0.01),
    ([0.1, -0.1], [1, 2], [0.0, 0.0], 0.01),
    ([0.1, -0.1], [1, 0, 1], [0.0, 0.0], 0.01),
    ([0.1, float("nan")], [1, 0], [0.0, 0.0], 0.01),
    ([0.1, -0.1], [1, 0], [0.0, 0.0], 0.0),
    ([0.1, -0.1], [1, 0], [0.0, 0.0], -0.01),
])
def test_voltage_ber_refuses_garbled_input(samples, labels, slopes, noise):
    with pytest.raises(ValueError):
        sweeps.voltage_ber(samples, labels, slopes, noise, 0.0, 0.0)


def test_worst_in_both_orders():
    assert sweeps.worst({"clock_rise": 1e-12, "clock_fall": 1e-9}) == ("clock_fall", 1e-9)
    assert sweeps.worst({"clock_fall": 1e-9, "clock_rise": 1e-12}) == ("clock_fall", 1e-9)
    assert sweeps.worst({"clock_rise": 1e-9, "clock_fall": 1e-12}) == ("clock_rise", 1e-9)
    for bad in ({}, {"clock_rise": "1e-9"}, {"clock_rise": float("nan")}):
        with pytest.raises(ValueError):
            sweeps.worst(bad)


LONG_OUTPUT = """case prbs31_long pass state=4 status=0 words=5000 seed=31
long_seed = 31
long_words_planned = 1000
long_bench_words = 1000
long_bench_bits = 128000
long_bench_errors = 0
long_logic_words = 1001
long_logic_bits = 128128
long_logic_errors = 0
cases = 1
failures = 0
"""


def test_long_run_reads_the_case_and_its_figures():
    passed, figures = sweeps.long_run(LONG_OUTPUT)
    assert passed
    assert figures["long_logic_bits"] == 128128
    assert figures["long_seed"] == 31
    passed, _ = sweeps.long_run(LONG_OUTPUT.replace("prbs31_long pass", "prbs31_long FAIL"))
    assert not passed


@pytest.mark.parametrize("text", [
    "",
    LONG_OUTPUT.replace("long_logic_errors = 0\n", ""),
    LONG_OUTPUT.replace("long_bench_errors = 0", "long_bench_errors = x"),
    LONG_OUTPUT.replace("prbs31_long pass", "prbs31_long maybe"),
    LONG_OUTPUT + "case prbs31_long pass\n",
])
def test_long_run_refuses_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        sweeps.long_run(text)


def test_rj_for_rate_known_answers():
    ui = 62.5
    # both edges at half a UI share the rate, so each holds half of it
    rj = sweeps.rj_for_rate(0.0, ui / 2, ui)
    assert rj == pytest.approx(ui / 2 / 7.1305, rel=1e-3)
    assert 10 ** sweeps.bathtub_log10(0.0, rj, [ui / 2], ui)[0] == pytest.approx(1e-12, rel=1e-6)
    # a placement 10 ps off the centre is set by the nearer edge, on either side
    early = sweeps.rj_for_rate(16.0, ui / 2 - 10, ui)
    late = sweeps.rj_for_rate(16.0, ui / 2 + 10, ui)
    assert early == pytest.approx(late)
    assert early == pytest.approx((ui / 2 - 10 - 8) / Q_1E12, rel=2e-3)


@pytest.mark.parametrize("dj, offset, rate", [(70.0, 31.25, -12.0), (0.0, 31.25, 0.0), (0.0, "31", -12.0),
                                              (0.0, float("nan"), -12.0)])
def test_rj_for_rate_refuses_closed_or_garbled_input(dj, offset, rate):
    with pytest.raises(ValueError):
        sweeps.rj_for_rate(dj, offset, 62.5, rate)
