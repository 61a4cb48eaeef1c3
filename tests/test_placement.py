import numpy as np
import pytest

from vicinal import placement

UI = placement.UI
PERIOD = placement.CLOCK_PERIOD


def ideal_delays(codes, offset):
    return np.array([(offset + code * PERIOD / 128) % PERIOD for code in codes])


def test_choose_code_finds_the_code_that_lands_on_target():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 10e-12)
    target = 10e-12 + 37 * PERIOD / 128
    code, error, _ = placement.choose_code(delays, codes, target)
    assert code in (37, 37 + 64)
    assert abs(error) < 0.05e-12


def test_choose_code_wraps_across_the_period():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 120e-12)
    target = (120e-12 + 126 * PERIOD / 128) % UI
    code, error, _ = placement.choose_code(delays, codes, target)
    assert code in (126, 62)
    assert abs(error) < 0.05e-12


def test_choose_code_moves_with_the_target():
    codes = list(range(0, 128, 4))
    delays = ideal_delays(codes, 0.0)
    early, _, _ = placement.choose_code(delays, codes, 5 * PERIOD / 128)
    late, _, _ = placement.choose_code(delays, codes, 20 * PERIOD / 128)
    assert (late - early) % 64 == 15


@pytest.mark.parametrize("codes", [[0], [0, 8, 4], [0, 4, 200]])
def test_code_delays_refuses_bad_codes(codes):
    with pytest.raises(ValueError):
        placement.code_delays(np.zeros(len(codes)), codes)


def test_target_subtracts_aperture_and_reference():
    assert placement.target(300e-12, 5e-12, 100e-12) == pytest.approx(195e-12)
    assert placement.target(300e-12, -5e-12, 100e-12) == pytest.approx(205e-12)


def one_pole_step(tau, length=4e-9, dt=1e-12):
    time_axis = np.arange(0.0, length, dt)
    return {"dt": dt, "v0": 0.0, "step": 1 - np.exp(-time_axis / tau)}


def test_pulse_of_a_one_pole_channel():
    channel = one_pole_step(30e-12)
    flat = (np.array([1e6, 1e12]), np.array([1.0, 1.0], dtype=complex))
    time_axis, pulse = placement.cascade_pulse(channel, [flat])
    # a one-pole response to a 1 UI pulse peaks at the end of the pulse, at 1 - exp(-UI/tau)
    assert placement.peak_time(time_axis, pulse) == pytest.approx(UI, abs=1.5e-12)
    assert pulse.max() == pytest.approx(1 - np.exp(-UI / 30e-12), abs=0.01)


def test_a_stage_delay_moves_the_peak_later():
    channel = one_pole_step(30e-12)
    frequency = np.linspace(1e6, 400e9, 4000)
    late = (frequency, np.exp(-2j * np.pi * frequency * 20e-12))
    gain = (frequency, np.full(frequency.shape, 2.0, dtype=complex))
    time_axis, pulse = placement.cascade_pulse(channel, [late, gain])
    assert placement.peak_time(time_axis, pulse) == pytest.approx(UI + 20e-12, abs=1.5e-12)
    assert pulse.max() == pytest.approx(2 * (1 - np.exp(-UI / 30e-12)), abs=0.02)


def test_data_path_delay_reads_the_chosen_code():
    channel = one_pole_step(30e-12)
    frequency = np.linspace(1e6, 400e9, 4000)
    flat = (frequency, np.ones(frequency.shape, dtype=complex))
    late = (frequency, np.exp(-2j * np.pi * frequency * 10e-12))
    measured = {"channel": channel, "ctle_ac": {1: {3: flat, 5: late}, 2: {3: flat, 5: late}}}
    assert placement.data_path_delay(measured, 5) == pytest.approx(UI + 20e-12, abs=1.5e-12)
    assert placement.data_path_delay(measured, 3) == pytest.approx(UI, abs=1.5e-12)
    with pytest.raises(KeyError):
        placement.data_path_delay(measured, 7)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        placement.cascade_pulse({"dt": 1e-12, "step": np.full(100, np.nan)}, [])
    with pytest.raises(ValueError):
        placement.cascade_pulse(one_pole_step(30e-12), [(np.array([2e9, 1e9]), np.ones(2, dtype=complex))])
    with pytest.raises(ValueError):
        placement.peak_time(np.arange(5.0), np.arange(5.0))
    with pytest.raises(ValueError):
        placement.circular_mean([], UI)


def test_circular_mean_wraps():
    assert placement.circular_mean([UI - 1e-12, 1e-12], UI) == pytest.approx(0.0, abs=1e-15) or \
        placement.circular_mean([UI - 1e-12, 1e-12], UI) == pytest.approx(UI, abs=1e-15)
    assert placement.circular_mean([10e-12, 14e-12], UI) == pytest.approx(12e-12, abs=1e-14)
