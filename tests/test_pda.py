import numpy as np
import pytest

from vicinal import fit, pda

UI = pda.UI
# half a picosecond puts the one-pole pulse's corner at one UI on the grid
DT = 0.5e-12
TIME = np.arange(8000) * DT


def one_pole_step(amplitude, tau, dt=DT, count=8000):
    time = np.arange(count) * dt
    return 2 * amplitude * (1 - np.exp(-time / tau))


def two_pole_step(amplitude, tau, dt=1e-12, count=4000):
    time = np.arange(count) * dt
    return 2 * amplitude * (1 - (1 + time / tau) * np.exp(-time / tau))


def stage(gain, zero, pole1, pole2, delay=0.0):
    return fit.StageFit(gain, zero, pole1, pole2, delay, 0.0, 0.0)


def flat(gain=1.0, delay=0.0):
    return stage(gain, 1e9, 1e9, 1e14, delay)


def expected_eye(amplitude, tau):
    return 2 * amplitude * (1 - 2 * np.exp(-UI / tau))


def test_pulse_is_the_step_less_itself_one_ui_later():
    time, pulse = pda.channel_pulse(one_pole_step(0.2, 30e-12), DT)
    assert pulse[int(UI / DT)] == pytest.approx(0.4 * (1 - np.exp(-UI / 30e-12)), rel=1e-9)
    later = int(3 * UI / DT)
    assert pulse[later] == pytest.approx(0.4 * (np.exp(UI / 30e-12) - 1) * np.exp(-3 * UI / 30e-12), rel=1e-6)


def test_one_pole_known_answer():
    time, pulse = pda.channel_pulse(one_pole_step(0.2, 30e-12), DT)
    eye = pda.pda_eye(time, pulse)
    assert eye.height == pytest.approx(expected_eye(0.2, 30e-12), rel=0.01)
    # the best phase is the end of the bit, not its start
    assert eye.main_time == pytest.approx(UI, abs=1e-12)


@pytest.mark.parametrize("amplitude, tau", [(0.4, 30e-12), (0.2, 60e-12), (0.2, 15e-12)])
def test_known_answer_sees_each_factor(amplitude, tau):
    time, pulse = pda.channel_pulse(one_pole_step(amplitude, tau), DT)
    height = pda.pda_eye(time, pulse).height
    assert height == pytest.approx(expected_eye(amplitude, tau), rel=0.01)
    assert abs(height / expected_eye(0.2, 30e-12) - 1) > 0.05


def test_cursors_of_the_one_pole_pulse():
    tau = 30e-12
    time, pulse = pda.channel_pulse(one_pole_step(0.2, tau), DT)
    offsets, values = pda.cursors(time, pulse, UI)
    main = 0.4 * (1 - np.exp(-UI / tau))
    assert offsets[0] == -1 and values[0] == pytest.approx(0.0, abs=1e-12)
    assert values[offsets == 0][0] == pytest.approx(main, rel=1e-6)
    assert values[offsets == 2][0] == pytest.approx(main * np.exp(-2 * UI / tau), rel=1e-4)


def test_residual_isi_known_answer():
    # the open span runs from tau ln 2 to tau ln(2 (e^(UI/tau) - 1)), so the closure is -tau ln(1 - e^(-UI/tau))
    for tau in (30e-12, 60e-12):
        time, pulse = pda.channel_pulse(one_pole_step(0.2, tau), DT)
        closure = pda.residual_isi(time, pulse)
        assert closure == pytest.approx(-tau * np.log(1 - np.exp(-UI / tau)), rel=0.02)
    assert pda.residual_isi(time, pulse) > 20e-12


def test_closed_eye_closes_the_whole_ui():
    time, pulse = pda.channel_pulse(one_pole_step(0.2, 120e-12), DT)
    assert pda.pda_eye(time, pulse).height < 0
    assert pda.residual_isi(time, pulse) == UI


def test_stages_scale_and_delay_the_pulse():
    time, pulse = pda.channel_pulse(one_pole_step(0.2, 30e-12), DT)
    plain = pda.pda_eye(*pda.through_stages(time, pulse, [flat(), flat()]))
    scaled = pda.pda_eye(*pda.through_stages(time, pulse, [flat(2.0), flat(1.0, 10e-12)]))
    assert plain.height == pytest.approx(expected_eye(0.2, 30e-12), rel=0.02)
    assert scaled.height == pytest.approx(2 * plain.height, rel=0.01)
    assert scaled.main_time - plain.main_time == pytest.approx(10e-12, abs=0.3e-12)


def test_zero_on_the_channel_pole_opens_the_eye():
    tau = 30e-12
    time, pulse = pda.channel_pulse(one_pole_step(0.2, tau), DT)
    cancel = stage(1.0, 1 / (2 * np.pi * tau), 300e9, 600e9)
    eye = pda.pda_eye(*pda.through_stages(time, pulse, [cancel, flat()]))
    assert eye.height == pytest.approx(0.4, rel=0.03)
    assert eye.height > 1.2 * expected_eye(0.2, tau)


def boost_stages(corner_hz):
    # code 3 puts the zero on the channel's double pole, lower codes boost more
    stages = {}
    for code in pda.BOOST_CODES:
        zero = corner_hz * 1.4 ** (3 - code)
        stages[code] = stage(3 * zero / 20e9, zero, 20e9, 40e9, 8e-12)
    return stages


def test_boost_choice_bracketed_by_the_middle_code():
    tau = 1 / (2 * np.pi * 4e9)
    channel = {"dt": 1e-12, "v0": -0.25, "step": two_pole_step(0.25, tau)}
    table, choice = pda.boost_sweep(channel, boost_stages(4e9), boost_stages(4e9))
    assert len(table) == 64
    assert {(row.boost1, row.boost2) for row in table} == {(b1, b2) for b1 in range(8) for b2 in range(8)}
    assert choice == (3, 3)
    best = max(row.opening for row in table)
    assert [row.opening for row in table if (row.boost1, row.boost2) == (3, 3)] == [best]
    for row in table:
        assert row.opening == pytest.approx(row.height / row.peak)


def test_boost_choice_follows_the_channel():
    tau = 1 / (2 * np.pi * 4e9 / 1.4)
    channel = {"dt": 1e-12, "v0": -0.25, "step": two_pole_step(0.25, tau)}
    _, choice = pda.boost_sweep(channel, boost_stages(4e9), boost_stages(4e9))
    assert choice == (4, 4)


def row(boost1, boost2, opening):
    return pda.BoostRow(boost1, boost2, opening * 0.1, 0.1, opening, 0.0)


def test_choose_near_equal_candidates_in_both_orders():
    better, worse = row(5, 2, 0.5001), row(2, 4, 0.5000)
    assert pda.choose([better, worse]) == (5, 2)
    assert pda.choose([worse, better]) == (5, 2)


def test_choose_exact_tie_takes_the_lower_boost_in_both_orders():
    high, low = row(4, 4, 0.6), row(3, 4, 0.6)
    assert pda.choose([high, low]) == (3, 4)
    assert pda.choose([low, high]) == (3, 4)
    first, second = row(4, 2, 0.6), row(2, 4, 0.6)
    assert pda.choose([first, second]) == (2, 4)
    assert pda.choose([second, first]) == (2, 4)


@pytest.mark.parametrize("table", [[], [row(1, 1, -0.1), row(2, 2, -0.05)], [row(1, 1, float("nan"))]])
def test_choose_without_an_open_pair_raises(table):
    with pytest.raises(ValueError):
        pda.choose(table)


def test_boost_table_needs_every_code():
    channel = {"dt": 1e-12, "v0": 0.0, "step": two_pole_step(0.25, 40e-12)}
    stages = boost_stages(4e9)
    del stages[5]
    with pytest.raises(KeyError):
        pda.boost_table(channel, stages, boost_stages(4e9))


@pytest.mark.parametrize("step, dt", [
    (np.full(4000, np.nan), 1e-12),
    (np.zeros(1000), 1e-12),
    ([], 1e-12),
    (np.zeros(4000), -1e-12),
    (np.zeros(4000), "dt"),
    (np.zeros((2, 4000)), 1e-12),
])
def test_garbled_step_raises(step, dt):
    with pytest.raises(ValueError):
        pda.channel_pulse(step, dt)


def test_garbled_pulse_raises():
    time, pulse = pda.channel_pulse(one_pole_step(0.2, 30e-12), DT)
    with pytest.raises(ValueError):
        pda.pda_eye(time, -pulse)
    with pytest.raises(ValueError):
        pda.pda_eye(time[:-1], pulse)
    with pytest.raises(ValueError):
        pda.residual_isi(time, np.where(time > 1e-9, np.nan, pulse))
    with pytest.raises(ValueError):
        pda.pda_eye(time, np.zeros_like(pulse))
    with pytest.raises(ValueError):
        pda.cursors(time, pulse, float("nan"))
    with pytest.raises(ValueError):
        pda.through_stages(time[::-1], pulse, [flat()])
