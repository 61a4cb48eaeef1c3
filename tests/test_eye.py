import numpy as np
import pytest

from vicinal.eye import align, eye_height, eye_scan, pooled_height
from vicinal.prbs import prbs7

PERIOD = prbs7(127)
UI = 62.5e-12
STEPS = 50


def one_pole(amplitude, tau, periods=3):
    """Exact response of a one-pole channel to PRBS7 NRZ at +-amplitude, from rest."""
    bits = PERIOD * periods
    t = [0.0]
    v = [0.0]
    local = np.arange(1, STEPS + 1) * UI / STEPS
    level = 0.0
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        segment = target + (level - target) * np.exp(-local / tau)
        t.extend(index * UI + local)
        v.extend(segment)
        level = segment[-1]
    return np.array(t), np.array(v), bits


def bit_ends(t, v, bits, skip=127):
    # sample each bit at its end, after one period of settling
    ends = v[STEPS::STEPS]
    return ends[skip:], bits[skip:]


def expected(amplitude, tau):
    return 2 * amplitude * (1 - 2 * np.exp(-UI / tau))


def test_one_pole_known_answer():
    t, v, bits = one_pole(0.2, 30e-12)
    values, labels = bit_ends(t, v, bits)
    assert eye_height(values, labels) == pytest.approx(expected(0.2, 30e-12), rel=0.01)


@pytest.mark.parametrize("amplitude, tau", [(0.4, 30e-12), (0.2, 60e-12), (0.2, 15e-12)])
def test_known_answer_sees_each_factor(amplitude, tau):
    t, v, bits = one_pole(amplitude, tau)
    values, labels = bit_ends(t, v, bits)
    height = eye_height(values, labels)
    assert height == pytest.approx(expected(amplitude, tau), rel=0.01)
    assert abs(height / expected(0.2, 30e-12) - 1) > 0.05


def test_labels_shifted_by_one_bit_change_the_answer():
    t, v, bits = one_pole(0.2, 30e-12)
    values, labels = bit_ends(t, v, bits)
    shifted = labels[1:] + labels[:1]
    assert abs(eye_height(values, shifted) / expected(0.2, 30e-12) - 1) > 0.05


def test_align_finds_the_offset():
    t, v, bits = one_pole(0.2, 30e-12)
    values, _ = bit_ends(t, v, bits, skip=127 + 40)
    assert align(values, PERIOD) == 40


def test_scan_peaks_at_bit_end():
    t, v, bits = one_pole(0.2, 30e-12)
    phases = np.linspace(0, UI, 11)
    heights = eye_scan(t, v, 127 * UI, UI, 254, PERIOD, phases)
    assert heights.shape == phases.shape
    assert heights[-1] == pytest.approx(expected(0.2, 30e-12), rel=0.01)
    assert np.argmax(heights[1:]) == len(phases) - 2
    assert heights[0] == pytest.approx(heights[-1], rel=1e-6)


@pytest.mark.parametrize("values, bits", [
    ([0.1, -0.1, 0.2], [1, 0]),
    ([0.1, float("nan")], [1, 0]),
    ([], []),
    ([0.1, 0.2], [1, 1]),
    ([0.1, -0.2], [1, 2]),
])
def test_eye_height_bad_input_raises(values, bits):
    with pytest.raises(ValueError):
        eye_height(values, bits)


def test_align_and_scan_bad_input_raise():
    t, v, _ = one_pole(0.2, 30e-12, periods=2)
    with pytest.raises(ValueError):
        align([0.1] * 50, PERIOD)
    with pytest.raises(ValueError):
        align([0.1, float("nan")] * 100, PERIOD)
    with pytest.raises(ValueError):
        eye_scan(t, v, 127 * UI, UI, 254, PERIOD, [0.5 * UI])
    with pytest.raises(ValueError):
        eye_scan(t, v, 0.0, UI, 127, PERIOD, [1.5 * UI])
    with pytest.raises(ValueError):
        eye_scan(t, v, 0.0, UI, 127, PERIOD, [])
    with pytest.raises(ValueError):
        eye_scan(t[:-1], v, 0.0, UI, 127, PERIOD, [0.5 * UI])


def rotated_samples(high, low, shift, count=254):
    """Samples of the sent period from bit shift on, ones at high and zeros at -low."""
    bits = np.array([PERIOD[(index + shift) % 127] for index in range(count)])
    return np.where(bits == 1, high, -low)


def test_pooled_height_takes_the_worst_of_both_runs_in_either_order():
    first = rotated_samples(0.30, 0.25, 0)
    second = rotated_samples(0.20, 0.35, 40)
    # lowest one of the second run minus highest zero of the first
    assert pooled_height([first, second], PERIOD) == pytest.approx(0.20 + 0.25)
    assert pooled_height([second, first], PERIOD) == pytest.approx(0.20 + 0.25)
    assert pooled_height([first], PERIOD) == pytest.approx(0.55)


def test_pooled_height_aligns_each_run_on_its_own():
    # one label set for both runs would read the shifted run as closed
    first = rotated_samples(0.3, 0.3, 0)
    second = rotated_samples(0.3, 0.3, 77)
    assert pooled_height([first, second], PERIOD) == pytest.approx(0.6)


@pytest.mark.parametrize("groups", [[], [[0.1, float("nan")] * 127], [np.zeros(10)]])
def test_pooled_height_bad_input_raises(groups):
    with pytest.raises(ValueError):
        pooled_height(groups, PERIOD)
