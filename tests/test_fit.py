import numpy as np
import pytest

from vicinal import fit

FREQUENCY = np.logspace(7, np.log10(40e9), 141)


def stage(gain, zero, pole1, pole2, delay):
    return fit.StageFit(gain, zero, pole1, pole2, delay, 0.0, 0.0)


def assert_recovered(got, true, rel=0.01):
    assert got.gain == pytest.approx(true.gain, rel=rel)
    assert got.zero_hz == pytest.approx(true.zero_hz, rel=rel)
    assert got.pole1_hz == pytest.approx(true.pole1_hz, rel=rel)
    assert got.pole2_hz == pytest.approx(true.pole2_hz, rel=rel)
    assert got.delay_s == pytest.approx(true.delay_s, rel=rel)
    assert got.error_db < 0.01 and got.error_deg < 0.1


def test_response_has_the_stated_shape():
    flat = stage(2.0, 1e9, 1e9, 1e13, 0.0)
    assert np.allclose(fit.response(flat, [1e6, 1e9]), 2.0, rtol=1e-3)
    delayed = stage(1.0, 1e9, 1e9, 1e13, 10e-12)
    assert np.angle(fit.response(delayed, 10e9)) == pytest.approx(-2 * np.pi * 0.1, abs=1e-3)
    peaking = stage(1.0, 1e9, 10e9, 1e13, 0.0)
    assert abs(fit.response(peaking, 100e9)) == pytest.approx(10.0, rel=0.01)


def test_known_stage_recovered():
    true = stage(1.3, 2e9, 7e9, 25e9, 12e-12)
    assert_recovered(fit.stage_fit(FREQUENCY, fit.response(true, FREQUENCY)), true)


def test_zero_above_a_pole_recovered():
    true = stage(0.8, 9e9, 3e9, 22e9, 5e-12)
    got = fit.stage_fit(FREQUENCY, fit.response(true, FREQUENCY))
    assert_recovered(got, true)
    assert got.zero_hz > got.pole1_hz


def test_poles_returned_in_rising_order_and_gain_sign_kept():
    true = stage(-1.1, 2e9, 30e9, 6e9, 8e-12)
    got = fit.stage_fit(FREQUENCY, fit.response(true, FREQUENCY))
    assert got.gain == pytest.approx(-1.1, rel=0.01)
    assert got.pole1_hz == pytest.approx(6e9, rel=0.01)
    assert got.pole2_hz == pytest.approx(30e9, rel=0.01)


def test_linear_grid_fits_as_well():
    frequency = np.linspace(10e6, 40e9, 400)
    true = stage(1.0, 3e9, 8e9, 30e9, 15e-12)
    assert_recovered(fit.stage_fit(frequency, fit.response(true, frequency)), true)


def test_error_reports_a_response_the_model_cannot_follow():
    true = stage(1.0, 3e9, 8e9, 30e9, 10e-12)
    third = 1 / (1 + 1j * FREQUENCY / 12e9) ** 2
    got = fit.stage_fit(FREQUENCY, fit.response(true, FREQUENCY) * third)
    assert got.error_db > 0.05 or got.error_deg > 0.5


@pytest.mark.parametrize("frequency, h", [
    (FREQUENCY, np.full(FREQUENCY.size, np.nan + 0j)),
    ([], []),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY[FREQUENCY < 9e9], np.ones(int(np.sum(FREQUENCY < 9e9)))),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
    (FREQUENCY, ["a"] * FREQUENCY.size),
])
def test_stage_fit_garbage_raises(frequency, h):
    with pytest.raises(ValueError):
        fit.stage_fit(frequency, h)


def test_transfer_of_an_inverting_stage_that_clips():
    vin = np.linspace(-0.8, 0.8, 81)
    got = fit.transfer(vin, np.clip(-1.2 * vin, -0.42, 0.42))
    assert got.gain == pytest.approx(-1.2, rel=1e-9)
    assert np.all(np.diff(got.inputs) > 0)
    assert got.inputs == pytest.approx(np.sort(-1.2 * vin), rel=1e-9)
    assert got.outputs == pytest.approx(np.clip(got.inputs, -0.42, 0.42), abs=1e-12)
    assert np.interp(0.3, got.inputs, got.outputs) == pytest.approx(0.3, rel=1e-9)


def test_transfer_keeps_an_unequal_knee_on_each_side():
    vin = np.linspace(-0.5, 0.5, 41)
    got = fit.transfer(vin, np.where(vin < 0, 0.3 * np.tanh(2 * vin / 0.3), 0.4 * np.tanh(2 * vin / 0.4)))
    assert got.gain == pytest.approx(2.0, rel=2e-3)
    assert got.outputs[0] == pytest.approx(0.3 * np.tanh(-1 / 0.3)) and got.outputs[-1] == pytest.approx(0.4 * np.tanh(1 / 0.4))


@pytest.mark.parametrize("vin, vout", [
    (np.linspace(-1, 1, 21), np.full(21, np.nan)),
    ([], []),
    (np.linspace(-1, 1, 21), np.zeros(20)),
    (np.linspace(-1, 1, 21), np.zeros(21)),
    (np.linspace(0.1, 1, 21), np.tanh(np.linspace(0.1, 1, 21))),
    (np.concatenate([[-0.5, -0.5], np.linspace(-0.4, 0.5, 19)]), np.tanh(np.concatenate([[-0.5, -0.5], np.linspace(-0.4, 0.5, 19)]))),
    # a sweep that never reaches the knee
    (np.linspace(-0.01, 0.01, 21), 0.4 * np.tanh(2 * np.linspace(-0.01, 0.01, 21) / 0.4)),
    # a knee on one side only
    (np.linspace(-1, 1, 21), np.minimum(np.linspace(-1, 1, 21), 0.4)),
    # an output that folds back beyond the knee
    (np.linspace(-1, 1, 21), np.clip(np.linspace(-1, 1, 21), -0.4, 0.4) - 0.2 * np.clip(np.linspace(-1, 1, 21) - 0.6, 0, None)),
])
def test_transfer_garbage_raises(vin, vout):
    with pytest.raises(ValueError):
        fit.transfer(vin, vout)
